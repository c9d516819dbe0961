import json
import os
import subprocess
import sys
import math
from pathlib import Path

import numpy as np
import pytest

from rosebay_droop import blocks, model, model_bench
from rosebay_droop.blocks import ModelError
from rosebay_droop.spectrum import analyse

AMPLITUDE = model.FULL_SCALE * 10 ** (-6 / 20)
BAND_BINS = 64

# the ideal loop's SQNR over tone bins and phases in the plan's behavioural run
PLAN_SQNR_DB = (58.7, 61.0)


def record(loop, tone_bin=17, phase=0.0, seed=1, **options):
    frequency = model.coherent_frequency(loop, tone_bin, 2048)
    codes = model.simulate(loop, 2048 + 64, amplitude=AMPLITUDE, tone_frequency=frequency, phase=phase,
                           seed=seed, **options)
    return analyse(codes[64:], BAND_BINS)


def mean_sndr(loop, seeds=(1, 2, 3)):
    return float(np.mean([record(loop, seed=seed)["sndr_db"] for seed in seeds]))


def test_ideal_loop_reaches_the_plan_sqnr():
    loop = model.ideal_loop(alpha=0.5)
    results = [record(loop, tone_bin, phase, jitter=False, noise=False)
               for tone_bin in (11, 13, 17, 19, 23, 29, 31) for phase in (0.0, 1.0, 2.0)]
    mean = np.mean([result["sndr_db"] for result in results])
    assert PLAN_SQNR_DB[0] - 1 <= mean <= PLAN_SQNR_DB[1] + 1
    assert all(result["signal_dbfs"] == pytest.approx(-6.0, abs=0.1) for result in results)


def test_every_delay_row_of_the_table_gives_the_same_loop():
    results = [record(model.ideal_loop(alpha=alpha), jitter=False, noise=False)["sndr_db"]
               for alpha in (0.5, 0.55, 0.6)]
    assert max(results) - min(results) < 3


def test_resonator_at_058_of_the_band_edge_gains_three_db():
    phases = (0.0, 1.0, 2.0)
    plain = model.ideal_loop()
    resonant = model.ideal_loop(zero=0.58)
    wrong = model.with_changes(resonant, resonator=-resonant.resonator)
    sndr = {name: np.mean([record(loop, phase=phase, jitter=False, noise=False)["sndr_db"] for phase in phases])
            for name, loop in (("plain", plain), ("resonant", resonant), ("wrong", wrong))}
    assert sndr["resonant"] - sndr["plain"] == pytest.approx(3.0, abs=1.5)
    assert sndr["plain"] - sndr["wrong"] > 2


def test_resonator_gives_the_plan_dc_gain():
    # mean code vin/vref (1 - Rin V2u / (Rres vref)), over a long record so that the code steps average out
    loop = model.ideal_loop(zero=0.58)
    means = [model.simulate(loop, 2032, dc=level, jitter=False, noise=False)[32:].mean() for level in (0.2, -0.2)]
    second_unit = 0.5
    expected = 1 - loop.rin * second_unit * loop.resonator / model.FULL_SCALE
    assert means[0] - means[1] == pytest.approx(expected, abs=0.002)
    assert 0.97 < model_bench.model_gain(loop, "fast") < 0.995


def test_doubled_jitter_costs_six_db():
    # jitter large enough to swamp the quantization noise, so its own slope shows
    loop = model.ideal_loop()
    single = mean_sndr(model.with_changes(loop, jitter_rms=100e-12))
    double = mean_sndr(model.with_changes(loop, jitter_rms=200e-12))
    assert single - double == pytest.approx(6.0, abs=1.5)


def test_doubled_noise_costs_six_db():
    loop = model.ideal_loop()
    single = mean_sndr(model.with_changes(loop, noise_density=(400e-9) ** 2))
    double = mean_sndr(model.with_changes(loop, noise_density=(800e-9) ** 2))
    assert single - double == pytest.approx(6.0, abs=1.5)


def test_noise_reads_its_expected_level():
    # 400 nV/rtHz over the 4 MHz band is -51 dBFS against the 0.4 V full-scale amplitude
    loop = model.with_changes(model.ideal_loop(), noise_density=(400e-9) ** 2)
    noise = np.mean([record(loop, seed=seed)["noise_dbfs"] for seed in (1, 2, 3)])
    expected = 10 * math.log10(2 * (400e-9) ** 2 * 4e6 / model.FULL_SCALE**2)
    assert noise == pytest.approx(expected, abs=1.5)


def test_one_wide_dac1_unit_is_seen():
    loop = model.ideal_loop()
    units = list(loop.dac1)
    units[3] *= 1.1
    clean = record(loop, jitter=False, noise=False)["sndr_db"]
    wide = record(model.with_changes(loop, dac1=tuple(units)), jitter=False, noise=False)["sndr_db"]
    assert clean - wide > 10


def test_units_in_either_order_give_the_same_spread():
    units = [5.70e-6, 5.71e-6, 5.72e-6]
    assert blocks.relative_spread(units) == pytest.approx(blocks.relative_spread(units[::-1]))
    assert blocks.relative_spread(units) == pytest.approx(100 * 0.01 / 5.71)


def test_thresholds_spread_is_zero_for_an_exact_ladder():
    lsb = 1 / 7
    assert blocks.threshold_spread([(k - 3) * lsb for k in range(7)]) == pytest.approx(0, abs=1e-12)
    shifted = [(k - 3) * lsb for k in range(7)]
    shifted[2] += 0.1 * lsb
    assert blocks.threshold_spread(shifted) > 0.03


def test_expm_matches_a_rotation():
    angle = 0.7
    result = model.expm(np.array([[0.0, angle], [-angle, 0.0]]))
    assert result == pytest.approx(np.array([[math.cos(angle), math.sin(angle)],
                                              [-math.sin(angle), math.cos(angle)]]))


def test_expm_of_a_stiff_decay():
    assert model.expm(np.array([[-4e4]]))[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert model.expm(np.array([[-2.0]]))[0, 0] == pytest.approx(math.exp(-2.0))


def ac_table(path, gain=3000.0, gbw=400e6, pole2=600e6, rin=10e3, rc1=7.8e-9, r2=4e3, rz=4.5e3, c2=1.5625e-12):
    names = ["gain1", "gain2", "rin", "omega_rc1", "r2", "feedback2"]
    lines = [" ".join(["frequency"] + [name for name in names for _ in (0, 1)])]
    for frequency in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9):
        s = 2j * math.pi * frequency
        amplifier = gain / ((1 + s * gain / (2 * math.pi * gbw)) * (1 + s / (2 * math.pi * pole2)))
        values = [amplifier, amplifier, rin, s * rc1, r2, rz / r2 + 1 / (s * r2 * c2)]
        lines.append(" ".join([f"{frequency:.8e}"] + [f"{part:.10e}" for value in values
                                                      for part in (complex(value).real, complex(value).imag)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_amplifier_fit_known_answer(tmp_path):
    table = blocks.read_ac(ac_table(tmp_path / "ac.txt"))
    amplifier = blocks.fit_amplifier(table, "gain1")
    assert amplifier.gain == pytest.approx(3000, rel=0.01)
    assert amplifier.gbw_hz == pytest.approx(400e6, rel=0.03)
    assert amplifier.pole2_hz == pytest.approx(600e6, rel=0.05)


def test_amplifier_fit_tells_the_poles_apart(tmp_path):
    table = blocks.read_ac(ac_table(tmp_path / "ac.txt", gbw=200e6, pole2=1200e6))
    amplifier = blocks.fit_amplifier(table, "gain1")
    assert amplifier.gbw_hz == pytest.approx(200e6, rel=0.03)
    assert amplifier.pole2_hz == pytest.approx(1200e6, rel=0.05)


def test_network_known_answer(tmp_path):
    table = blocks.read_ac(ac_table(tmp_path / "ac.txt", rz=6.0e3, c2=1.6e-12))
    network = blocks.network(table)
    assert network["rin"] == pytest.approx(10e3)
    assert network["c1"] == pytest.approx(0.78e-12)
    assert network["r2"] == pytest.approx(4e3)
    assert network["rz"] == pytest.approx(6.0e3)
    assert network["c2"] == pytest.approx(1.6e-12)


def resonator_table(path, conductance=1 / 965e3, lag=17e-9, frequency=2.32e6):
    admittance = -conductance / (1 + 2j * math.pi * frequency * lag)
    path.write_text("frequency resonator resonator\n"
                    f"{frequency:.8e} {admittance.real:.10e} {admittance.imag:.10e}\n")
    return path


def test_resonator_fit_known_answer(tmp_path):
    table = blocks.read_ac(resonator_table(tmp_path / "resonator.txt"))
    fit = blocks.resonator(table, 2.32e6)
    assert fit["resonator"] == pytest.approx(1 / 965e3)
    assert fit["resonator_lag"] == pytest.approx(17e-9)


def test_resonator_of_the_wrong_sign_fails(tmp_path):
    table = blocks.read_ac(resonator_table(tmp_path / "resonator.txt", conductance=-1 / 965e3))
    with pytest.raises(ModelError):
        blocks.resonator(table, 2.32e6)


def test_dead_amplifier_fails(tmp_path):
    table = blocks.read_ac(ac_table(tmp_path / "ac.txt", gain=3.0))
    with pytest.raises(ModelError):
        blocks.fit_amplifier(table, "gain1")


def test_garbled_ac_table_fails(tmp_path):
    path = ac_table(tmp_path / "ac.txt")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((ModelError, ValueError)):
        blocks.read_ac(path)


def test_truncated_ac_table_fails(tmp_path):
    path = ac_table(tmp_path / "ac.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(ModelError):
        blocks.fit_amplifier(blocks.read_ac(path), "gain1")


def test_missing_block_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main() == 1


# block figures of the model bench at ss_hot without mismatch, before the edge bench
SS_HOT = Path(__file__).parent / "cases" / "model_ss_hot.json"

# The DAC1 edges that the first cut switched at ss_hot, after the falling clock edge.
RISE, FALL = 0.402e-9, 0.344e-9
MIDDLE = (RISE + FALL) / 2


def ss_hot_loop(**changes):
    return model.with_changes(model_bench.build_loop(json.loads(SS_HOT.read_text()), "fast"), **changes)


def noiseless_sndr(loop):
    # The noiseless loop's SNDR moves by up to 1 dB with any change of its code sequence, so each
    # figure is the power mean of four 8192-sample records at phases spread over a turn.
    frequency = model.coherent_frequency(loop, 67, 8192)
    noise = []
    for k in range(4):
        codes = model.simulate(loop, 8192 + 64, amplitude=AMPLITUDE, tone_frequency=frequency,
                               phase=math.pi * k / 2, jitter=False, noise=False)
        noise.append(10 ** (-analyse(codes[64:], 256)["sndr_db"] / 10))
    return -10 * math.log10(np.mean(noise))


@pytest.fixture(scope="module")
def reference_sndr():
    # equal edges, and a negligible charge spread that changes the code sequence as the others do
    edges = model.DacEdges(rise=MIDDLE, fall=MIDDLE, charge_rms=1e-6)
    return noiseless_sndr(ss_hot_loop(edges1=edges, edges2=model.DacEdges(rise=MIDDLE, fall=MIDDLE)))


def test_equal_edges_reproduce_the_single_delay():
    loop = ss_hot_loop(noise_density=(100e-9) ** 2)
    after_falling_edge = loop.delay - loop.period / 2
    edges = model.DacEdges(rise=after_falling_edge, fall=after_falling_edge)
    both = model.with_changes(loop, edges1=edges, edges2=edges)
    frequency = model.coherent_frequency(loop, 17, 2048)
    runs = [model.simulate(chosen, 600, amplitude=AMPLITUDE, tone_frequency=frequency, seed=4)
            for chosen in (loop, both)]
    assert np.array_equal(runs[0], runs[1])
    bits = (np.random.default_rng(2).random((201, model.LEVELS)) < 0.5).astype(float)
    inputs = np.full((200, 2), 0.01)
    assert np.array_equal(model.replay(loop, bits, inputs), model.replay(both, bits, inputs))


def test_dac1_skew_costs_the_noiseless_model(reference_sndr):
    skewed = noiseless_sndr(ss_hot_loop(edges1=model.DacEdges(rise=RISE, fall=FALL),
                                        edges2=model.DacEdges(rise=MIDDLE, fall=MIDDLE)))
    assert 1.0 < reference_sndr - skewed < 6.0

    # DAC2's error is shaped by the first integrator, so the same skew there costs little
    shaped = noiseless_sndr(ss_hot_loop(edges1=model.DacEdges(rise=MIDDLE, fall=MIDDLE),
                                        edges2=model.DacEdges(rise=RISE, fall=FALL)))
    assert reference_sndr - shaped < 1.0


def test_charge_spread_costs_the_noiseless_model(reference_sndr):
    for spread, low, high in ((0.02, 5.0, 12.0), (0.003, -1.0, 1.0)):
        loop = ss_hot_loop(edges1=model.DacEdges(rise=MIDDLE, fall=MIDDLE, charge_rms=spread),
                           edges2=model.DacEdges(rise=MIDDLE, fall=MIDDLE))
        assert low < reference_sndr - noiseless_sndr(loop) < high, spread


def test_opposite_equal_charges_act_as_a_delay(reference_sndr):
    # a charge of -2 d/T on each rising bit and +2 d/T on each falling bit is a delay d of both
    loop = ss_hot_loop()
    shift = 20e-12
    charge = 2 * shift / loop.period
    charged = model.with_changes(loop, edges1=model.DacEdges(rise=MIDDLE, fall=MIDDLE, charge_rise=-charge,
                                                              charge_fall=charge))
    delayed = model.with_changes(loop, edges1=model.DacEdges(rise=MIDDLE + shift, fall=MIDDLE + shift))
    plain = model.with_changes(loop, edges1=model.DacEdges(rise=MIDDLE, fall=MIDDLE))
    vo2 = {name: replayed(chosen) for name, chosen in (("charged", charged), ("delayed", delayed), ("plain", plain))}
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / 6
    assert rms(vo2["charged"] - vo2["delayed"]) < 1e-3 * lsb
    assert rms(vo2["plain"] - vo2["delayed"]) > 0.2 * lsb
    assert reference_sndr - noiseless_sndr(charged) < 0.5


def replayed(loop, seed=3):
    # vo2 of the open loop driven by a fixed code sequence with a tone
    frequency = model.coherent_frequency(loop, 17, 2048)
    codes = model.simulate(ss_hot_loop(), 401, amplitude=AMPLITUDE, tone_frequency=frequency, jitter=False,
                           noise=False, seed=seed)
    levels = np.rint((codes * model.LEVELS + model.LEVELS) / 2).astype(int)
    bits = (np.arange(model.LEVELS)[None, :] < levels[:, None]).astype(float)
    return model.replay(loop, bits, np.zeros((400, 2)), tone_frequency=frequency, amplitude=AMPLITUDE)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


@pytest.mark.parametrize("dac", (1, 2))
@pytest.mark.parametrize("direction", ("rise", "fall"))
def test_charge_signs(dac, direction):
    # A positive charge is more current sunk from the positive summing node, where a high bit sinks:
    # on a rising bit it is the unit switching early, on a falling bit the unit switching late.
    loop = ss_hot_loop()
    shift = 30e-12
    charge = 2 * shift / loop.period
    edges = {"rise": MIDDLE, "fall": MIDDLE}
    equivalent = dict(edges, **{direction: MIDDLE - shift if direction == "rise" else MIDDLE + shift})
    moved = model.with_changes(loop, **{f"edges{dac}": model.DacEdges(**equivalent)})
    vo2 = {}
    for sign in (1, -1):
        charged = model.DacEdges(**edges, **{f"charge_{direction}": sign * charge})
        vo2[sign] = replayed(model.with_changes(loop, **{f"edges{dac}": charged}))
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / 6
    reference = replayed(moved)
    assert rms(vo2[1] - reference) < 0.05 * rms(vo2[-1] - reference)
    assert rms(vo2[-1] - reference) > 0.01 * lsb


def test_edge_outside_the_period_fails():
    loop = ss_hot_loop(edges1=model.DacEdges(rise=4.0e-9, fall=0.3e-9))
    with pytest.raises(ValueError):
        model.simulate(loop, 10)


def edge_bench_figures(**changes):
    figures = {}
    for dac, (rise, fall) in ((1, (0.402, 0.344)), (2, (0.380, 0.330))):
        figures.update({f"dac{dac}_rise_ns": rise, f"dac{dac}_fall_ns": fall, f"dac{dac}_charge_rise": 0.004 * dac,
                        f"dac{dac}_charge_fall": -0.002 * dac, f"dac{dac}_charge_rms": 0.02 / dac,
                        f"dac{dac}_rise_spread_ps": 3.0, f"dac{dac}_fall_spread_ps": 2.0,
                        f"dac{dac}_skew_ps": 1000 * (rise - fall)})
    figures.update(changes)
    return figures


def test_build_loop_takes_each_dac_edges():
    figures = json.loads(SS_HOT.read_text())
    figures["edges"] = blocks.checked_edges(edge_bench_figures())
    fast = model_bench.build_loop(figures, "fast")
    slow = model_bench.build_loop(figures, "slow")
    assert fast.edges1.__dict__ == pytest.approx({"rise": 0.402e-9, "fall": 0.344e-9, "charge_rise": 0.004,
                                                  "charge_fall": -0.002, "charge_rms": 0.02}, rel=1e-9, abs=0)
    assert fast.edges2.rise == pytest.approx(0.380e-9, rel=1e-9, abs=0)
    assert fast.edges2.charge_rise == pytest.approx(0.008)

    # the same charge in a period four times longer
    assert slow.edges1.rise == pytest.approx(0.402e-9, rel=1e-9, abs=0)
    assert slow.edges1.charge_fall == pytest.approx(-0.0005)
    assert slow.edges2.charge_rms == pytest.approx(0.0025)


@pytest.mark.parametrize("changes", ({"dac2_charge_rms": float("nan")}, {"dac1_fall_ns": -0.1},
                                     {"dac2_charge_rms": -0.01}))
def test_garbled_edge_figures_fail(changes):
    with pytest.raises(ModelError):
        blocks.checked_edges(edge_bench_figures(**changes))


def test_missing_edge_figure_fails():
    figures = edge_bench_figures()
    del figures["dac2_charge_fall"]
    with pytest.raises(ModelError, match="dac2_charge_fall"):
        blocks.checked_edges(figures)


class EdgeBench:
    def __init__(self, figures):
        self.figures = figures
        self.paths = []

    def measure(self, path, unit_minimum):
        self.paths.append(Path(path))
        assert unit_minimum == 0
        return self.figures


def test_edge_bench_runs_its_deck_and_measures_its_record(tmp_path, monkeypatch):
    deck = tmp_path / "dac_edges.sp"
    deck.write_text("* stand-in\n")
    runs = []
    bench = EdgeBench(edge_bench_figures())
    monkeypatch.setattr(blocks, "EDGE_DECK", deck)
    monkeypatch.setattr(blocks, "dac_edges", bench)
    monkeypatch.setattr(blocks, "run_deck", lambda name, path, folder, header, netlist, edit: runs.append((name, path)))
    edges = blocks.edge_figures(tmp_path, "header.spice", "cells.spice")
    assert runs == [("model_edges", deck)]
    assert bench.paths == [tmp_path / "dac_edges_record.txt"]
    assert edges["dac1"]["rise_ns"] == 0.402
    assert edges["dac2"]["charge_rms"] == 0.01


def test_model_runs_the_real_edge_deck_at_the_default_tolerance():
    text = blocks.EDGE_DECK.read_text()
    relaxed = blocks.solver_tolerance(text)
    assert ".option rshunt=1e12\n" in relaxed and ".option rshunt=1e12 trtol=1" not in relaxed
    with pytest.raises(ModelError):
        blocks.solver_tolerance(text.replace("trtol=1", "trtol=2"))


def test_edge_bench_failure_stops_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda name, path, folder, header, netlist, edit: None)
    with pytest.raises(ModelError, match="dac_edges"):
        blocks.edge_figures(tmp_path, "header.spice", "cells.spice")


def test_report_names_the_edges(capsys):
    figures = json.loads(SS_HOT.read_text())
    results = {mode: {"sndr_db": 60.0, "signal_dbfs": -6.0} for mode in model_bench.PERIOD}
    figures["edges"] = blocks.checked_edges(edge_bench_figures())
    model_bench.report(figures, results, {})
    lines = capsys.readouterr().out.splitlines()
    assert "dac1_rise_ns = 0.402" in lines
    assert "dac2_charge_fall = -0.004" in lines
    assert "sndr_fast_db = 60" in lines


def noise_record(path):
    # one point, a gain of 4 from input to output, and many DAC1 contributions of unequal size
    contributions = {f"onoise.m.xdac1.xu{k}.msky130_fd_pr__nfet_01v8": (1 + k / 7) * 1e-8 for k in range(40)}
    contributions.update({"onoise_r.xint1.xrinp.rbody": 6e-8, "onoise_r.xresonator.xr1.rbody": 1e-8,
                          "onoise.m.xint1.xamp.m3.msky130_fd_pr__nfet_01v8_lvt": 3e-8})
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *contributions]
    values = [1e6, 5e-8, 2e-7, *contributions.values()]
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:",
             *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)), "Values:",
             f" 0\t{values[0]:.9e}", *(f"\t{value:.9e}" for value in values[1:])]
    path.write_text("\n".join(lines) + "\n")
    return contributions


def test_noise_sum_known_answer_and_order(tmp_path):
    contributions = noise_record(tmp_path / "noise.raw")
    densities = blocks.noise_density(tmp_path / "noise.raw")
    dac1 = sum(value**2 for name, value in contributions.items() if ".xdac1." in name) / 16
    assert densities["dac1"] == pytest.approx(dac1, rel=1e-9)
    assert densities["rin"] == pytest.approx((6e-8) ** 2 / 16, rel=1e-9)

    # the same record read under other hash seeds gives the same bits
    script = ("import sys; from rosebay_droop import blocks; "
              "print(repr(blocks.noise_density(sys.argv[1])['dac1']))")
    printed = {subprocess.run([sys.executable, "-c", script, str(tmp_path / "noise.raw")], capture_output=True,
                              text=True, check=True, cwd=Path(__file__).parent.parent,
                              env={**os.environ, "PYTHONHASHSEED": str(seed)}).stdout
               for seed in range(6)}
    assert printed == {repr(densities["dac1"]) + "\n"}
