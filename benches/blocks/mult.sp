* mult.sp
* ------------------------------------------------------------------------------
* mult.sp    Mismatch of one m=4 device against four singles
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Pairs
* ------------------------------------------------------------------------------

* The device is the corrector's current cell. Every pair draws its own
* mismatch, so each run holds 16 independent pairs and its sigma ratio is
* read from them.
.subckt pair scaled singles gate
xscaled  scaled  gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4 mult=4
xsingle1 singles gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2
xsingle2 singles gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2
xsingle3 singles gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2
xsingle4 singles gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2
.ends pair

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

vsupply vdd   0 {vdd}
vdrain  drain 0 {vdd / 2}
vgate   gate  0 0.7       $ about 0.6 uA a device at tt, the corrector's cell current

* ------------------------------------------------------------------------------
* Sixteen pairs with their current sense
* ------------------------------------------------------------------------------

vscaled0   drain scaled0   0
vsingles0  drain singles0  0
xpair0     scaled0  singles0  gate pair
vscaled1   drain scaled1   0
vsingles1  drain singles1  0
xpair1     scaled1  singles1  gate pair
vscaled2   drain scaled2   0
vsingles2  drain singles2  0
xpair2     scaled2  singles2  gate pair
vscaled3   drain scaled3   0
vsingles3  drain singles3  0
xpair3     scaled3  singles3  gate pair
vscaled4   drain scaled4   0
vsingles4  drain singles4  0
xpair4     scaled4  singles4  gate pair
vscaled5   drain scaled5   0
vsingles5  drain singles5  0
xpair5     scaled5  singles5  gate pair
vscaled6   drain scaled6   0
vsingles6  drain singles6  0
xpair6     scaled6  singles6  gate pair
vscaled7   drain scaled7   0
vsingles7  drain singles7  0
xpair7     scaled7  singles7  gate pair
vscaled8   drain scaled8   0
vsingles8  drain singles8  0
xpair8     scaled8  singles8  gate pair
vscaled9   drain scaled9   0
vsingles9  drain singles9  0
xpair9     scaled9  singles9  gate pair
vscaled10  drain scaled10  0
vsingles10 drain singles10 0
xpair10    scaled10 singles10 gate pair
vscaled11  drain scaled11  0
vsingles11 drain singles11 0
xpair11    scaled11 singles11 gate pair
vscaled12  drain scaled12  0
vsingles12 drain singles12 0
xpair12    scaled12 singles12 gate pair
vscaled13  drain scaled13  0
vsingles13 drain singles13 0
xpair13    scaled13 singles13 gate pair
vscaled14  drain scaled14  0
vsingles14 drain singles14 0
xpair14    scaled14 singles14 gate pair
vscaled15  drain scaled15  0
vsingles15 drain singles15 0
xpair15    scaled15 singles15 gate pair

.control
set num_threads=1
op

* ------------------------------------------------------------------------------
* Currents and their spread
* ------------------------------------------------------------------------------

let scaled = vector(16)
let singles = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let scaled[$k] = abs(i(vscaled$k))
  let singles[$k] = abs(i(vsingles$k))
end

let scaled_mean = mean(scaled)
let singles_mean = mean(singles)
let scaled_sigma = sqrt(mean((scaled - scaled_mean)^2) * 16 / 15) / scaled_mean
let singles_sigma = sqrt(mean((singles - singles_mean)^2) * 16 / 15) / singles_mean

* Without mismatch both spreads are rounding noise, so the ratio is set to 1
* below a spread of 1 ppm.
let sigma_ratio = 1
if singles_sigma > 1e-6
  let sigma_ratio = scaled_sigma / singles_sigma
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

let scaled_current_ua = floor(1e5 * scaled[0] / 1u + 0.5) / 1e5
let singles_current_ua = floor(1e5 * singles[0] / 1u + 0.5) / 1e5
let scaled_sigma_pct = floor(1e4 * 100 * scaled_sigma + 0.5) / 1e4
let singles_sigma_pct = floor(1e4 * 100 * singles_sigma + 0.5) / 1e4
let sigma_ratio = floor(1e4 * sigma_ratio + 0.5) / 1e4
let current_ratio = floor(1e6 * scaled_mean / singles_mean + 0.5) / 1e6
echo "source = kit_devices"
echo scaled_current_ua = $&scaled_current_ua
echo singles_current_ua = $&singles_current_ua
echo scaled_sigma_pct = $&scaled_sigma_pct
echo singles_sigma_pct = $&singles_sigma_pct
echo sigma_ratio = $&sigma_ratio
echo current_ratio = $&current_ratio
rusage time
.endc

.end
