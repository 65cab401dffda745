* dcc.spice
* ------------------------------------------------------------------------------
* dcc    Behavioural duty-cycle corrector buffer, bench only
* ------------------------------------------------------------------------------

* code 128 gives no offset; one step moves the crossing by 0.125 % of duty
.subckt dcc ip in op on code7 code6 code5 code4 code3 code2 code1 code0 vbn vdd vss
boffset offset vss v = 0.001 * (128 * u(v(code7) - 0.9) + 64 * u(v(code6) - 0.9) + 32 * u(v(code5) - 0.9)
+ + 16 * u(v(code4) - 0.9) + 8 * u(v(code3) - 0.9) + 4 * u(v(code2) - 0.9) + 2 * u(v(code1) - 0.9)
+ + u(v(code0) - 0.9) - 128)
bp rawp vss v = v(vdd) - 0.7 + 0.2 * tanh((v(ip) - v(in) + v(offset)) / 0.05)
bn rawn vss v = v(vdd) - 0.7 - 0.2 * tanh((v(ip) - v(in) + v(offset)) / 0.05)
rp rawp op 400
rn rawn on 400
cp op vss 40f
cn on vss 40f
.ends dcc
