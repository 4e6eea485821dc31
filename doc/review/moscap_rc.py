# MOS capacitor behind a resistor

import math
import time
from pathlib import Path

import numpy as np

from toric.kit import ROOT
from toric.spice import deck, header, runner

BUILD = ROOT / "build" / "review"
VDD = 1.8
RESISTANCE = 30e3
STEP = 0.05
COUNT = round(VDD / STEP) + 1
TSTART = 1e-9
TRAMP = 1e-12
DESIGN = {(0.0, 1.8): 634, (0.0, 0.9): 495, (0.9, 1.8): 774}


def integrate(function, low, high):
    volts = np.linspace(low, high, 4001)
    return np.trapezoid(function(volts), volts)


def error(model, transient):
    return f"{100 * (model / transient - 1):+6.1f} %"


# Render and run the deck
print(f"writing the tt model header under {BUILD}", flush=True)
path = header.write_header("tt", BUILD / "headers")
text = deck.render(
    (Path(__file__).parent / "moscap_rc.sp").read_text(),
    header=path, vdd=VDD, tstart=TSTART, tramp=TRAMP, width=10, length=10,
    resistance=RESISTANCE, options="method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-18",
    indices=" ".join(str(index) for index in range(COUNT)), vstep=STEP, temp=25,
    tmax=deck.spice_number(5e-12), tstop=deck.spice_number(200e-9),
    v20=0.2 * VDD, v50=0.5 * VDD, v80=0.8 * VDD, tmid=deck.spice_number(TSTART + TRAMP / 2))
names = [f"c_{index}" for index in range(COUNT)]
edges = ["fall_slew", "rise_slew", "fall_delay", "rise_delay"]
print(f"running ngspice: {COUNT} AC points and one transient at 25 C", flush=True)
started = time.perf_counter()
values = runner.run(text, names + edges, 25, BUILD / "moscap_rc", build=BUILD)
print(f"ngspice done in {time.perf_counter() - started:.1f} s", flush=True)

# Interpolate C(V) linearly
grid = np.linspace(0, VDD, COUNT)
samples = np.array([values[name] for name in names])


def capacitance(volts):
    return np.interp(volts, grid, samples)


def ceq(low, high):
    return integrate(capacitance, low, high) / (high - low)


# Compare charge averages
print("\ncharge average     toric (fF)  design (fF)")
for (low, high), quoted in DESIGN.items():
    print(f"Ceq {low:.2f}..{high:.2f} V  {1e15 * ceq(low, high):10.1f}  {quoted:11d}")

# Compare edge models
low, high = 0.2 * VDD, 0.8 * VDD


def falling(volts):
    return capacitance(volts) / volts


def rising(volts):
    return capacitance(volts) / (VDD - volts)


rows = [
    ("fall slew 80-20 %", math.log(4) * ceq(low, high), integrate(falling, low, high), "fall_slew"),
    ("rise slew 20-80 %", math.log(4) * ceq(low, high), integrate(rising, low, high), "rise_slew"),
    ("fall delay to 50 %", math.log(2) * ceq(VDD / 2, VDD), integrate(falling, VDD / 2, VDD), "fall_delay"),
    ("rise delay to 50 %", math.log(2) * ceq(0, VDD / 2), integrate(rising, 0, VDD / 2), "rise_delay"),
]
print(f"\n{'edge':20}{'linear':>10}{'quadrature':>12}{'transient':>11}{'linear err':>12}{'quad err':>10}")
for label, linear, quadrature, name in rows:
    linear, quadrature, transient = RESISTANCE * linear, RESISTANCE * quadrature, values[name]
    print(f"{label:20}{1e9 * linear:8.3f} ns{1e9 * quadrature:9.3f} ns{1e9 * transient:8.3f} ns"
          f"{error(linear, transient):>12}{error(quadrature, transient):>10}")
