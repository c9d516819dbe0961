import math
from pathlib import Path

import numpy as np

from rosebay_droop import model
from rosebay_droop.decks import run as run_deck
from rosebay_droop.ota1_noise import is_component, read_spectra

from rosebay_droop import dac_edges

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = {"fast": 7.8125e-9, "slow": 31.25e-9}

# frequencies of the fits, on the decade grid of the loop deck
LOW_HZ = 1e3
RC_HZ = 1e6
GBW_HZ = 1e7
POLE_HZ = 1e8

# the resonator's NTF zero in each mode, 0.58 of the band edge, where the deck takes a point of its own
RESONATOR_HZ = {"fast": 2.32e6, "slow": 0.58e6}

# An amplifier with less DC gain than this in its loop has a dead or saturated operating point.
MINIMUM_GAIN = 100

NOISE_SOURCES = {
    "rin": (".xint1.xrinp.", ".xint1.xrinn."),
    "ota1": (".xint1.xamp.",),
    "dac1": (".xdac1.xu", ".xdac1.xret_"),
    "resonator": (".xresonator.",),
}

EDGE_DECK = BENCHES / "dac_edges.sp"
EDGE_RECORD = "dac_edges_record.txt"
EDGE_OPTIONS = ".option rshunt=1e12 trtol=1"
EDGE_FIGURES = ("rise_ns", "fall_ns", "charge_rise", "charge_fall", "charge_rms")

# The edge bench switches the DACs at the fast-mode clock. A transition's charge belongs to its switch,
# not to the period, so slow mode takes the same charge in a period four times longer.
EDGE_PERIOD = PERIOD["fast"]


class ModelError(RuntimeError):
    pass


def read_ac(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    if len(names) < 3 or names[0] != "frequency":
        raise ModelError(f"{path}: unexpected columns {names}")
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ModelError(f"{path}: garbled rows")
    table = {"frequency": rows[:, 0]}
    for column in range(1, len(names), 2):
        if names[column + 1] != names[column]:
            raise ModelError(f"{path}: {names[column]} has no imaginary column")
        table[names[column]] = rows[:, column] + 1j * rows[:, column + 1]
    return table


def at(table, name, frequency):
    matches = np.flatnonzero(np.isclose(table["frequency"], frequency, rtol=1e-6))
    if len(matches) != 1:
        raise ModelError(f"no AC point at {frequency:g} Hz")
    return complex(table[name][matches[0]])


def fit_amplifier(table, name):
    """Two-pole fit of a gain measured in place: DC gain, gain-bandwidth and second pole."""
    gain = abs(at(table, name, LOW_HZ))
    if gain < MINIMUM_GAIN:
        raise ModelError(f"{name} is {gain:.3g} at {LOW_HZ:g} Hz, so the operating point is not live")
    middle = at(table, name, GBW_HZ)
    high = at(table, name, POLE_HZ)
    second = 100 * abs(middle) * GBW_HZ
    for _ in range(4):
        gbw = abs(middle) * GBW_HZ * math.hypot(1, GBW_HZ / second)
        first = gbw / gain
        excess = -math.degrees(np.angle(high)) - math.degrees(math.atan(POLE_HZ / first))
        second = POLE_HZ / math.tan(math.radians(excess)) if 0.5 < excess < 89 else 100 * gbw
    return model.Amplifier(gain=gain, gbw_hz=gbw, pole2_hz=second)


def network(table):
    omega = 2 * math.pi * RC_HZ
    rin = at(table, "rin", RC_HZ).real
    rc1 = (at(table, "omega_rc1", RC_HZ) / (1j * omega)).real
    r2 = at(table, "r2", RC_HZ).real
    feedback = at(table, "feedback2", RC_HZ)
    return {"rin": rin, "c1": rc1 / rin, "r2": r2, "rz": r2 * feedback.real,
            "c2": -1 / (omega * r2 * feedback.imag)}


def resonator(table, frequency):
    """Conductance and one-pole lag that match the resonator's transadmittance at its NTF zero.

    The deck gives the current into the first summing nodes per volt of the second output, which is
    -G / (1 + j w lag) for the model's conductance G.
    """
    admittance = at(table, "resonator", frequency)
    if admittance == 0:
        raise ModelError(f"the resonator carries no current at {frequency:g} Hz")
    impedance = -1 / admittance
    if impedance.real <= 0:
        raise ModelError(f"the resonator is positive feedback at {frequency:g} Hz")
    return {"resonator": 1 / impedance.real,
            "resonator_lag": max(impedance.imag, 0.0) / (impedance.real * 2 * math.pi * frequency)}


def noise_density(path):
    """Band average of the listed sources' input-referred density, and of the total (.noise estimates)."""
    record = read_spectra(path)
    gain = np.array(record["onoise_spectrum"]) / np.array(record["inoise_spectrum"])
    names = {name for name in record if name.startswith("onoise") and "spectrum" not in name}
    densities = {}
    for source, patterns in NOISE_SOURCES.items():
        # in a fixed order, since the sum of a set's members moves with the hash seed in its last bit
        chosen = sorted(name for name in names
                        if any(pattern in name for pattern in patterns) and not is_component(name, names))
        if not chosen:
            raise ModelError(f"{path}: no noise contribution of {source}")
        power = sum(np.array(record[name]) ** 2 for name in chosen)
        densities[source] = float(np.mean(power / gain**2))
    densities["total"] = float(np.mean(np.array(record["inoise_spectrum"]) ** 2))
    return densities


def solver_tolerance(text):
    """The edge deck at ngspice's own truncation-error tolerance, for the model's use.

    The rows hold the skew to 10 ps and the charge spread to 0.003, so their bench runs at trtol=1.
    The model runs at every corner and mismatch sample and again under the DAC fault, and at the
    default tolerance the edge deck takes half the time. Its delays moved by 4 ps at most at tt and
    ss_hot and its mean charges by up to 0.007 of a unit charge, and the solver's scatter raised the
    charge spread at ss_hot from 0.0008 to 0.0027, which leaves the model pessimistic by a few tenths
    of a dB.
    """
    line = EDGE_OPTIONS
    if text.count(line) != 1:
        raise ModelError(f"the edge deck has no single line '{line}'")
    return text.replace(line, line.replace(" trtol=1", ""))


def edge_figures(folder, header, netlist):
    """Each DAC's switching delays and transition charges from the edge bench."""
    run_deck("model_edges", EDGE_DECK, folder, header, netlist, edit=solver_tolerance)
    try:
        measured = dac_edges.measure(Path(folder) / EDGE_RECORD, unit_minimum=0)
    except (ValueError, OSError, KeyError, dac_edges.EdgeError) as error:
        raise ModelError(f"dac_edges: {error}") from None
    return checked_edges(measured)


def checked_edges(measured):
    edges = {}
    for dac in (1, 2):
        values = {}
        for name in EDGE_FIGURES:
            key = f"dac{dac}_{name}"
            if key not in measured:
                raise ModelError(f"the edge bench gave no {key}")
            value = float(measured[key])
            if not math.isfinite(value):
                raise ModelError(f"the edge bench gave {key} = {value}")
            values[name] = value
        if min(values["rise_ns"], values["fall_ns"]) <= 0 or values["charge_rms"] < 0:
            raise ModelError(f"the edge bench gave DAC{dac} delays of {values['rise_ns']} and {values['fall_ns']} ns "
                             f"and a charge spread of {values['charge_rms']}")
        edges[f"dac{dac}"] = values
    return edges


def dac_edges_of(edges, period):
    """model.DacEdges of one DAC's edge figures, with the charges in the given mode's period."""
    scale = EDGE_PERIOD / period
    return model.DacEdges(rise=1e-9 * edges["rise_ns"], fall=1e-9 * edges["fall_ns"],
                          charge_rise=scale * edges["charge_rise"], charge_fall=scale * edges["charge_fall"],
                          charge_rms=scale * edges["charge_rms"])


def block_figures(folder, header, netlist):
    run_deck("model_loop", BENCHES / "model_loop.sp", folder, header, netlist)
    units = [f"dac{dac}_unit{k}_na" for dac in (1, 2) for k in range(model.LEVELS)]
    dac = run_deck("model_dac", BENCHES / "dac_match.sp", folder, header, netlist, required=units)
    thresholds = [f"threshold{k}_v" for k in range(model.LEVELS)]
    quantizer = run_deck("model_quantizer", BENCHES / "model_quantizer.sp", folder, header, netlist,
                         required=thresholds)
    edges = edge_figures(folder, header, netlist)

    # the loop delay after the falling clock edge, DAC1's mean of both directions
    figures = {"eld_ns": (edges["dac1"]["rise_ns"] + edges["dac1"]["fall_ns"]) / 2,
               "edges": edges,
               "thresholds": [quantizer[name] for name in thresholds],
               "dac1": [1e-9 * dac[f"dac1_unit{k}_na"] for k in range(model.LEVELS)],
               "dac2": [1e-9 * dac[f"dac2_unit{k}_na"] for k in range(model.LEVELS)]}
    for mode in PERIOD:
        table = read_ac(Path(folder) / f"model_ac_{mode}.txt")
        resonance = read_ac(Path(folder) / f"model_resonator_{mode}.txt")
        figures[mode] = {"network": {**network(table), **resonator(resonance, RESONATOR_HZ[mode])},
                         "amplifier1": fit_amplifier(table, "gain1").__dict__,
                         "amplifier2": fit_amplifier(table, "gain2").__dict__,
                         "noise": noise_density(Path(folder) / f"model_noise_{mode}.raw")}
    return figures


def relative_spread(units):
    units = np.asarray(units, dtype=float)
    return float(100 * units.std(ddof=1) / units.mean())


def threshold_spread(thresholds):
    lsb = (thresholds[-1] - thresholds[0]) / (model.LEVELS - 1)
    errors = np.array(thresholds) / lsb - (np.arange(model.LEVELS) - 3)
    return float(errors.std(ddof=1))
