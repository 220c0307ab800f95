#!/usr/bin/env python3
"""Count the comparator decisions that stop ngspice's transient, in the shortest deck that shows the stops.

The comparator is driven as in afe (CLK_SAR through the kit's NOR gate with TRACK low, 10 fF of clock wiring, the
kit buffer behind it) and decides once a microsecond against the 3.3 pF top plate. With --input equal both inputs
sit at VCM, so every decision starts from the sample's offset alone; with --input sweep the top plate moves
+-40 mV about VCM every 200 decisions, so the SR latch also flips. Each seed is one mismatch sample of the
comparator and the kit cells. The .tran card and the tolerances are the channel's (step limit 0.2 us, reltol 1e-3,
truncation tolerance 1, Gear), so the step grows to several ns within each decision as it does in the channel; a
1 ns step limit hid most stops (design notes). Outside CI: make comparator-stops.

usage: comparator_stops.py [--corner typical] [--seeds 16] [--decisions 500] [--input equal] [--jobs 4] [--out DIR]
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# process, resistor and capacitor corners, temperature and supply, as in the configuration's corners
CORNERS = {
    "typical": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 0, 1.08),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 70, 1.32),
}

INPUTS = {
    "equal": "rtp vcm tp 100k",
    "sweep": "vsweep sweep 0 pulse({vdd/2-0.04} {vdd/2+0.04} 0 100u 100u 1n 200u)\nrtp sweep tp 100k",
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def deck(corner, seed, decisions, source, comparator):
    """One seed's deck: the comparator in afe's drive, equal or swept inputs, one decision a microsecond."""
    mos, res, cap, temp, vdd = CORNERS[corner]
    return f"""* comparator decisions, {corner}, mismatch seed {seed}
.lib {MODELS}/cornerMOSlv.lib {mos}_mismatch
.lib {MODELS}/cornerRES.lib {res}_mismatch
.lib {MODELS}/cornerCAP.lib {cap}_mismatch
.option seed={seed} method=gear reltol=1e-3 trtol=1
.temp {temp}
.param vdd={vdd}
.include {CELLS}
.include {comparator}
vvdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 0.5
cvdd vdd 0 100p
vvcm vcm_s 0 {{vdd/2}}
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
xwvcm vcm 0 cparasitic c=40f
* top plate: 3.3 pF, back to its source through 100 kohm between decisions
{INPUTS[source]}
ctp tp 0 3.3p
vclk clk_s 0 pulse(0 {{vdd}} 0.5u 1n 1n 499n 1u)
rclk clk_s clk_sar 50
vtrack track 0 0
xgclk clk_cmp clk_sar track vdd 0 sg13g2_nor2_1
xwclk clk_cmp 0 cparasitic c=10f
xcmp vcm tp clk_cmp cmp_out vdd 0 comparator
xbcmp comp cmp_out vdd 0 sg13g2_buf_1
ccomp comp 0 5f
.tran 0.2u {decisions}u
.control
save v(comp)
run
echo comparator_stops: ran to the end
quit
.endc
.end
"""


STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def verdict(log):
    """('stop', time), ('end', None), or ('unfinished', None) for a log that neither ends nor stops."""
    found = STOP.search(log)
    if found:
        return "stop", float(found.group(1))
    if "comparator_stops: ran to the end" in log:
        return "end", None
    return "unfinished", None


def run_seed(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return verdict(result.stdout + result.stderr)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--decisions", type=int, default=500)
    parser.add_argument("--input", default="equal", choices=sorted(INPUTS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--comparator", default=str(ROOT / "analog/comparator.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/comparator_stops"))
    args = parser.parse_args(argv[1:])

    out = Path(args.out) / f"{args.corner}_{args.input}"
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    comparator = Path(args.comparator).resolve()
    if not comparator.is_file():
        print(f"comparator_stops: no comparator netlist {comparator}", file=sys.stderr)
        return 1
    seeds = range(1, args.seeds + 1)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(
            lambda seed: run_seed(out / f"seed_{seed}",
                                  deck(args.corner, seed, args.decisions, args.input, comparator)), seeds))
    stops = unfinished = 0
    for seed, (state, time) in zip(seeds, results):
        if state == "stop":
            stops += 1
            print(f"seed {seed}: stopped at {time * 1e6:.4f} us, in decision {int(time * 1e6)}")
        elif state == "unfinished":
            unfinished += 1
            print(f"seed {seed}: the run neither ended nor stopped (see {out / f'seed_{seed}' / 'run.log'})")
    print(f"comparator_stops {args.corner} {args.input}: {stops} stops in {args.seeds} seeds of "
          f"{args.decisions} decisions")
    return 1 if unfinished else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
