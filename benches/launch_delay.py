# ------------------------------------------------------------------------------
# launch_delay.py    Clock-to-launch delay of the main tap at a corner
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from benches.shared import CODE_BITS, ROOT

HALF_PERIOD = 250e-12
FIRST_EDGE = 1.0e-9          # first bench falling crossing of the 2 GHz clock
SET_SLOT = 16                # E bit that carries the lone one
STOP = 14e-9
MAX_STEP = 5e-12             # within 0.1 ps of a 1 ps step at tt


class LaunchDelayError(RuntimeError):
    pass


def deck(header, netlist, vdd, dcc_code):
    """clock_tree and tap_retime at the corner, the tap outputs loaded by the predrivers."""
    levels = "\n".join(f'.include "{ROOT / "circuits" / "levels" / name}.spice"' for name in ("clock_tree", "tap_retime"))
    period = 2 * HALF_PERIOD
    high, low = vdd - 0.2, vdd - 0.6
    edge = 30e-12
    # the lone E bit straddles the rising crossing half a period after a capturing falling edge
    start = FIRST_EDGE + SET_SLOT * period - HALF_PERIOD - edge / 2
    if not 0 <= dcc_code < 2 ** CODE_BITS:
        raise LaunchDelayError(f"corrector code {dcc_code} does not fit {CODE_BITS} bits")
    code_pins = " ".join("code_high" if (dcc_code >> bit) & 1 else "code_low" for bit in range(CODE_BITS - 1, -1, -1))
    return f"""* launch delay
.include "{header}"
.include "{netlist}"
{levels}
.param vdd={vdd}

vsupply vdd 0 {{vdd}}
iref vdd ibias 100u
rref vdd ibias 10meg
xbias ibias vbn vbn_drv vdd 0 bias_gen

* bench 2 GHz clock, falling crossing at FIRST_EDGE
vckp srcp 0 pulse({high} {low} {FIRST_EDGE - edge / 2:.6e} {edge:.3e} {edge:.3e} {HALF_PERIOD - edge:.6e} {period:.6e})
vckn srcn 0 pulse({low} {high} {FIRST_EDGE - edge / 2:.6e} {edge:.3e} {edge:.3e} {HALF_PERIOD - edge:.6e} {period:.6e})
rckp srcp ck2g_ip 50
rckn srcn ck2g_in 50
vslow ck1g_ip 0 {high}
vslown ck1g_in 0 {low}
vcode_high code_high 0 {{vdd}}
vcode_low code_low 0 0
xtree ck2g_ip ck2g_in ck1g_ip ck1g_in {code_pins}
+ ck2gp ck2gn ck1gp ck1gn vbn vdd 0 clock_tree

* E carries one set bit, O stays low, through a selector's 400 ohm
vep srcep 0 pwl(0 {vdd - 0.4} {start:.6e} {vdd - 0.4} {start + edge:.6e} {vdd} {start + period:.6e} {vdd} {start + period + edge:.6e} {vdd - 0.4})
ven srcen 0 pwl(0 {vdd} {start:.6e} {vdd} {start + edge:.6e} {vdd - 0.4} {start + period:.6e} {vdd - 0.4} {start + period + edge:.6e} {vdd})
rep srcep ep 400
ren srcen en 400
vop op 0 {vdd - 0.4}
von on 0 {vdd}

xtaps ep en op on ck2gp ck2gn prep pren mainp mainn postp postn vbn vdd 0 tap_retime
xdrive_pre  prep  pren  outprep  outpren  vbn vdd 0 predriver size=4
xdrive_main mainp mainn outmainp outmainn vbn vdd 0 predriver size=2
xdrive_post postp postn outpostp outpostn vbn vdd 0 predriver size=2
cwire_prep prep 0 10f
cwire_pren pren 0 10f
cwire_mainp mainp 0 10f
cwire_mainn mainn 0 10f
cwire_postp postp 0 10f
cwire_postn postn 0 10f
* output pairs of the driver as gate loads, about 2.7 fF per um (76, 36 and 46 um)
cgate_prep outprep 0 205f
cgate_pren outpren 0 205f
cgate_mainp outmainp 0 97f
cgate_mainn outmainn 0 97f
cgate_postp outpostp 0 124f
cgate_postn outpostn 0 124f

.control
set num_threads=1
tran 1p {STOP:.6e} 0 {MAX_STEP:.0e}
let main = v(mainp) - v(mainn)
meas tran main_rise when main=0 rise=1 from={start - 2 * period:.6e}
echo "main_rise_found = $&main_rise"
.endc
.end
"""


def measure(header, netlist, folder, vdd, dcc_code):
    """Delay from the bench's falling crossing to the main selector's rising crossing, seconds.

    The lone bit leaves the main selector in the low phase that follows the
    falling crossing SET_SLOT + 1 periods after the first one, so the delay
    is counted from that crossing.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "launch_delay.sp"
    path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), vdd, dcc_code))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "launch_delay.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log):
        raise LaunchDelayError(f"ngspice failed; see {folder / 'launch_delay.log'}")
    found = re.search(r"main_rise_found = ([-+0-9.eE]+)", log)
    if not found or not re.search(r"(?m)^main_rise\s*=", log):
        raise LaunchDelayError("the main selector never rose")
    launch_edge = FIRST_EDGE + (SET_SLOT + 1) * 2 * HALF_PERIOD
    delay = float(found[1]) - launch_edge
    if not 0 < delay < 2 * HALF_PERIOD:
        raise LaunchDelayError(f"the main selector rose {delay * 1e12:.0f} ps after its launching edge")
    return delay
