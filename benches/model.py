#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alyribbonamp import model, post  # noqa: E402
from alyribbonamp.measure import MeasurementError  # noqa: E402

FREQ = 28e9

# SWEEP PLAN
# Offsets from an input P1dB estimated from the AC gain toward an output P1dB of 6 dBm, below the
# 6.4 to 8.1 dBm that the drive bench gives, so the top point lies well into compression and the
# two-tone test's input envelope, which peaks 6 dB above each tone, stays inside the sweep (printed as
# two_tone_headroom_db).
OP1DB_GUESS_DBM = 6.0
OFFSETS_DB = (-20.0, -9.0, -6.0, -4.0, -2.0, 0.0, 2.0, 4.0)

# TIMING
# The first point starts from the operating point and needs only the networks' RF settling. Each
# later point settles 2 ns from the last one's bias, against 8 ns in the drive bench, so the stage
# current has not quite reached its steady value under drive (its drift is printed a point).
# The step is a 128th of a cycle because at a 64th the transient read the small-signal gain 0.15 dB
# low against the AC run.
SETTLE_FIRST_S = 1e-9
SETTLE_S = 2e-9
CYCLES = 16
STEPS_PER_CYCLE = 128
RAMP_S = 50e-12


# Lines of an ngspice log that void the run
FAILED = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|interrupted due to error", re.IGNORECASE)


class BenchError(Exception):
    pass


def deck(header, netlist):
    offsets = "\n".join(f"let offsets[{k}] = {value}" for k, value in enumerate(OFFSETS_DB))
    indices = " ".join(str(k) for k in range(len(OFFSETS_DB)))
    return f"""alyribbonamp drive sweep for the AM-AM/AM-PM model
.include {header}
.include {netlist}
.include {ROOT / 'design' / 'passives.sp'}
.include {ROOT / 'design' / 'alyribbonamp.sp'}
.include {ROOT / 'benches' / 'harness.inc'}

* SOURCE AND LOAD
* One transient steps the tone's amplitude, since ngspice 45 fails a second transient on this circuit.
venvelope envelope 0 pwl(0 0 1n 0)
brf src 0 v = v(envelope)*sin(2*pi*{FREQ:g}*time)
vsmall small src dc 0 ac 1 ; this node order keeps S21 its sign; zero in the transient
rsrc small rfin 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
.include {ROOT / 'benches' / 'trim_search.inc'}

* SMALL SIGNAL
* With 50 ohm at both ends S21 is twice the output voltage per volt of source.
ac lin 1 {FREQ:g} {FREQ:g}
wrdata model_ac.txt v(rfout)
let small_gain = db(2*v(rfout))
set small_gain = "$&small_gain"
setplot const
let pin_est = {OP1DB_GUESS_DBM:g} + 1 - $small_gain

* SWEEP PLAN
let offsets = vector({len(OFFSETS_DB)})
{offsets}
let period = 1/{FREQ:g}
let tmax = period/{STEPS_PER_CYCLE}
let tramp = {RAMP_S:g}

echo "# point pin_dbm vsource_v start_s stop_s" > model_points
set envelope = ( )
let previous = 0
let tbegin = 0
let tsettle = {SETTLE_FIRST_S:g}
foreach k {indices}
  let pin = pin_est + offsets[$k]
  let vamp = sqrt(8*50*1e-3*10^(pin/10))
  let tflat = tbegin + tramp
  let tstart = tbegin + tsettle
  let tend = tstart + {CYCLES}*period
  echo "$k $&pin $&vamp $&tstart $&tend" >> model_points
  set envelope = ( $envelope $&tbegin $&previous $&tflat $&vamp )
  let previous = vamp
  let tbegin = tend
  let tsettle = {SETTLE_S:g}
end
set envelope = ( $envelope $&tend $&vamp )
alter @venvelope[pwl] = [ $envelope ]
let tstop = tend

save v(rfout) vccpa#branch
tran $&tmax $&tstop 0 $&tmax
wrdata model_record v(rfout) vccpa#branch

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
"""


def simulate(text, folder):
    for name in ("model_ac.txt", "model_points", "model_record"):
        (folder / name).unlink(missing_ok=True)
    path = folder / "model.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    return log


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        simulate(deck(header, netlist), folder)
        sweep, s21 = post.model_files(folder)
        figures = model.figures(sweep, s21)
    except (BenchError, MeasurementError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for index in range(len(sweep["pin_dbm"])):
        print(f"pin_p{index}_dbm = {sweep['pin_dbm'][index]:.6g}")
        print(f"pout_p{index}_dbm = {sweep['pout_dbm'][index]:.6g}")
        print(f"phase_p{index}_deg = {sweep['phase_deg'][index]:.6g}")
        print(f"drift_p{index}_pct = {sweep['drift_pct'][index]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
