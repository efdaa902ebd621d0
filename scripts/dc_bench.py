#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dc_bench.py   whole modulator at a DC input, recombined average
# ------------------------------------------------------------------------------
"""Usage: dc_bench.py pos|neg|overload|pd_exit

Runs under signoff: writes a deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, simulates the
modulator at a DC input and prints error_pct and power_mw.
  pos, neg   +/- half scale for 120 cycles, averaged over cycles 21 to 120
  overload   1.5 x full scale for 5 us, then half scale for 140 cycles, averaged over the last 100
  pd_exit    + half scale for 120 cycles, the integrator preset to +0.3 V while PD is high"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recombine  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
FIRST_EDGE = 110e-9
SAMPLE_AFTER = 40e-9
HALF_SCALE = 0.2
OVERLOAD = 0.6
OVERLOAD_CYCLES = 100


class Run:
    """Input, length and averaging window of one kind of run. Cycles count from 1 at the first clock after wake."""

    def __init__(self, mode):
        self.mode = mode
        self.vin = -HALF_SCALE if mode == "neg" else HALF_SCALE
        self.cycles = 120 + (OVERLOAD_CYCLES + 20 if mode == "overload" else 0)
        self.first = self.cycles - 99
        self.preset = mode == "pd_exit"

    def differential(self):
        """Differential input as a SPICE value or PWL, in volts."""
        if self.mode != "overload":
            return f"{self.vin}"
        switch = FIRST_EDGE + OVERLOAD_CYCLES * PERIOD
        return f"pwl(0 {OVERLOAD} {switch:.4e} {OVERLOAD} {switch + 1e-9:.4e} {self.vin})"


def source(name, node, level, side):
    """One input pin's source: common mode plus side (+1 or -1) times half the differential level."""
    if level.startswith("pwl"):
        points = level[4:-1].split()
        values = " ".join(f"{time} {{vdd/2{side * float(volts) / 2:+g}}}" for time, volts in zip(points[::2], points[1::2]))
        return f"{name} {node} 0 pwl({values})"
    return f"{name} {node} 0 {{vdd/2{side * float(level) / 2:+g}}}"


def deck(run, header, netlist):
    stop = FIRST_EDGE + run.cycles * PERIOD + 10e-9
    window = f"from={FIRST_EDGE + (run.first - 1) * PERIOD:.4e} to={FIRST_EDGE + run.cycles * PERIOD:.4e}"
    preset = ".ic v(xdut.outp)={vdd/2+0.15} v(xdut.outn)={vdd/2-0.15}" if run.preset else ""
    bits = [f"therm{i}" for i in range(7)] + [f"code{i}" for i in range(8)]
    return f"""* meadow_tally, {run.mode} run
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/meadow_tally.spice"

* supplies and references
* VDD comes through 0.1 Ohm: behind 1 Ohm the Newton iterations stalled at node vdd ('timestep too small').
vsupply   vdd_source 0 {{vdd}}
rsupply   vdd_source vdd 0.1
vvcm      vcm_source 0 {{vdd/2}}
rvcm      vcm_source vcm 20
cvcm      vcm 0 1n
vvrefp    vrefp_source 0 {{vdd/2+0.2}}
rvrefp    vrefp_source vrefp 20
cvrefp    vrefp 0 1n
vvrefn    vrefn_source 0 {{vdd/2-0.2}}
rvrefn    vrefn_source vrefn 20
cvrefn    vrefn 0 1n

* input, clock and power-down
{source("vinp", "inp_source", run.differential(), 1)}
rinp      inp_source inp 1k
{source("vinn", "inn_source", run.differential(), -1)}
rinn      inn_source inn 1k
vclk      clk_source 0 pulse(0 {{vdd}} 10n 200p 200p 24.8n 50n)
rclk      clk_source clk 100
vpd       pd 0 pwl(0 {{vdd}} 105n {{vdd}} 105.2n 0)

xdut vdd 0 inp inn vrefp vrefn vcm clk pd
+ {' '.join(bits)} meadow_tally

* digital block inputs as load
{chr(10).join(f'xload{i} load{i} {bit} vdd 0 sg13g2_inv_1' for i, bit in enumerate(bits))}

* KLU and a 1e-3 tolerance cut this run's CPU time several-fold against the kit defaults. The 1 ns largest step
* keeps the comparator clock edges from arriving after a long step, which stopped runs with 'timestep too small'.
.option klu reltol=1e-3
.tran 1n {stop * 1e9:.1f}n
.meas tran pvdd  avg par('-v(vdd)*i(vsupply)') {window}
.meas tran pvcm  avg par('-v(vcm)*i(vvcm)') {window}
.meas tran pvrefp avg par('-v(vrefp)*i(vvrefp)') {window}
.meas tran pvrefn avg par('-v(vrefn)*i(vvrefn)') {window}
.meas tran sumcm avg par('(v(xdut.sump)+v(xdut.sumn))/2-v(xdut.vcmi)') {window}
{preset}
.control
save {' '.join(bits)} vdd vcm vrefp vrefn xdut.sump xdut.sumn xdut.vcmi i(vsupply) i(vvcm) i(vvrefp) i(vvrefn)
run
wrdata bits.txt {' '.join(bits)}
rusage all
.endc
.end
"""


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pos", "neg", "overload", "pd_exit"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"dc_bench: environment incomplete: {error}", file=sys.stderr)
        return 2
    run = Run(argv[1])
    path = folder / f"dc_{argv[1]}.sp"
    path.write_text(deck(run, header, netlist))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"dc_{argv[1]}.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (folder / f"dc_{argv[1]}.log").read_text(errors="replace")
    failures = re.findall(r"(?m)^(?:Error|ERROR)\b.*$", log)
    if done.returncode != 0 or failures:
        print(f"dc_bench: ngspice failed (exit {done.returncode}): {failures[:2]}", file=sys.stderr)
        return 1

    try:
        table = recombine.read_table(folder / "bits.txt", [f"therm{i}" for i in range(7)] + [f"code{i}" for i in range(8)])
        instants = [FIRST_EDGE + n * PERIOD + SAMPLE_AFTER for n in range(run.cycles + 1)]
        level, count = recombine.codes(table, vdd, instants)
        output = recombine.recombine(level, count)
        error = recombine.dc_error_pct(output, run.vin, run.first, run.cycles)
        power = [re.search(rf"(?m)^{name}\s*=\s*(\S+)", log) for name in ("pvdd", "pvcm", "pvrefp", "pvrefn")]
        if not all(power):
            raise recombine.MeasureError("a power measure is missing from the log")
        power_mw = sum(float(match[1]) for match in power) * 1e3
    except recombine.MeasureError as error_text:
        print(f"dc_bench: {error_text}", file=sys.stderr)
        return 1

    accepted = re.search(r"(?m)^Transient timepoints\s*=\s*(\d+)", log) or re.search(r"(?mi)accepted timepoints\s*=\s*(\d+)", log)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"error_pct = {error:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"mean_lsb = {output[run.first - 1:run.cycles].mean():.4f}")
    common = re.search(r"(?m)^sumcm\s*=\s*(\S+)", log)
    if common:
        print(f"sum_cm_mv = {float(common[1]) * 1e3:.2f}")
    if accepted:
        print(f"steps_per_cycle = {int(accepted[1]) / (run.cycles + 2):.1f}")
    print(f"cpu_min = {seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
