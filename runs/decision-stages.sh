#!/bin/bash
# Stage times of one decision on the extracted cell
#
# Runs the sign-off's decision bench at one corner with signoff sim, then reruns its deck with measures
# on the nets inside the upper cell for the cycle 1 mV above the trip point (clkl rises at 175.8 ns).
# Usage: bash runs/decision-stages.sh CORNER    (from the project's root; one corner at a time)
set -euo pipefail
corner=$1
folder=build/study/decision-$corner

# run the bench as the sign-off does; a row that fails still leaves its deck
signoff sim signoff/comparator.toml decision --corner "$corner" > /dev/null || echo "stages: the decision row failed at $corner"
rm -rf "$folder"
cp -r "build/signoff/comparator.sim.decision/spec/decision/$corner" "$folder"
cd "$folder"

# add the stage measures before the end of the deck
python3 - <<'PY'
deck = open("run.sp").read()
measures = """
.meas tran m_clkl when v(clkl)='vdd/2' rise=1 from=175.7n to=180n
.meas tran m_sl when v(xupper.sl)='vdd/2' rise=1 from=175.7n to=180n
.meas tran m_dp when v(xupper.dp)='vdd-0.45' fall=1 from=175.7n to=180n
.meas tran m_op when v(xupper.op)='vdd/2' fall=1 from=175.7n to=180n
.meas tran m_on when v(xupper.on)='vdd/2' fall=1 from=175.7n to=180n
.meas tran m_opd when v(xupper.opd)='vdd/2' fall=1 from=175.7n to=180n
.meas tran m_ond when v(xupper.ond)='vdd/2' fall=1 from=175.7n to=180n
.meas tran m_qi when v(xupper.qi)='vdd/2' cross=1 from=175.7n to=180n
.meas tran m_qbi when v(xupper.qbi)='vdd/2' cross=1 from=175.7n to=180n
.meas tran m_q when v(upper_q)='vdd/2' cross=1 from=175.7n to=180n
.meas tran m_qb when v(upper_qb)='vdd/2' cross=1 from=175.7n to=180n
"""
open("run.sp", "w").write(deck.replace("\n.end", measures + "\n.end"))
PY

# rerun and print the stage times in ps from the clkl edge
ngspice -b run.sp > stages.log 2>&1
python3 - <<'PY'
import re
times = dict(re.findall(r"^(m_\w+)\s*=\s*([-+0-9.eE]+)\s*$", open("stages.log").read(), re.M))
edge = float(times.pop("m_clkl"))
for name, value in times.items():
    print(f"{name[2:]:5s} {1e12 * (float(value) - edge):8.1f} ps")
PY
