#!/usr/bin/env python3
# ============================================================================
# test_model.py           tests of the bit-error model's arithmetic
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ber, bench                                     # noqa: E402
from model.runs import (RunError, check_log, read_figures,         # noqa: E402
                        read_histogram, read_table, samples_at_edges)


def ideal_parameters(**changes):
    dac = ber.Dac(code0_na=552.5, bits_na=[15.0 * 2 ** index for index in range(6)],
                  half_na=7.5, quarter_na=3.75, unit_na=15.0)
    values = dict(window_ns=7.5, residue_fc_na=0.0, static_fc=0.0, offset_fc=0.0,
                  sigma_fc=0.1, dac=dac, dark_na=1.0)
    values.update(changes)
    return ber.Parameters(**values)


# ----------------------------------------------------------------------------
# Gaussian tail
# ----------------------------------------------------------------------------

class GaussianTail(unittest.TestCase):

    def test_known_values(self):
        self.assertAlmostEqual(ber.q_tail(6.0) / 9.8659e-10, 1.0, delta=1e-4)
        self.assertAlmostEqual(ber.q_tail(0.0), 0.5, places=12)
        self.assertAlmostEqual(ber.q_tail(-3.0), 1 - 1.3499e-3, places=6)

    def test_shot_noise_adds_in_power(self):
        parameters = ideal_parameters(sigma_fc=0.09)
        charge = 7.5 * (250 + 1) * 1e-3
        expected = math.sqrt(0.09 ** 2 + 1.602176634e-4 * charge)
        self.assertAlmostEqual(ber.bit_sigma_fc(parameters, 250.0), expected, places=12)


# ----------------------------------------------------------------------------
# Pattern and sampled charge
# ----------------------------------------------------------------------------

class Pattern(unittest.TestCase):

    def test_prbs7_matches_the_stimulus_generator(self):
        # first bits of scripts/measure.tcl's prbs7
        self.assertEqual("".join(map(str, ber.prbs7(24))), "111111100000010000011000")
        self.assertEqual(sum(ber.prbs7(127)), 64)
        self.assertEqual(ber.prbs7(254)[127:], ber.prbs7(127))

    def test_ones_alternate(self):
        self.assertEqual(ber.photocurrents([1, 0, 1, 1], (2000.0, 250.0), 20.0),
                         [2000.0, 20.0, 250.0, 2000.0])


class SampledCharge(unittest.TestCase):

    def test_dac_current_at_the_held_code(self):
        dac = ideal_parameters().dac
        self.assertAlmostEqual(dac.drawn_na(36, 1), 5.0, places=9)
        self.assertAlmostEqual(dac.drawn_na(32, 0, 1), 552.5 - 480 + 3.75, places=9)
        with self.assertRaises(ValueError):
            dac.drawn_na(64, 0)

    def test_known_charges(self):
        parameters = ideal_parameters(static_fc=0.05, residue_fc_na=1e-4)
        charges = ber.sampled_charges(parameters, [2000.0, 250.0, 20.0], 36, 1, periodic=False)
        for value, expected in zip(charges, [15.095, 2.17, 0.27]):
            self.assertAlmostEqual(value, expected, places=9)
        periodic = ber.sampled_charges(parameters, [2000.0, 250.0, 20.0], 36, 1)
        self.assertAlmostEqual(periodic[0], 15.095 + 0.002, places=9)


# ----------------------------------------------------------------------------
# Error probabilities and worst bits
# ----------------------------------------------------------------------------

class ErrorProbability(unittest.TestCase):

    def test_worst_picks_the_largest_in_both_orders(self):
        self.assertEqual(ber.worst([1e-12, 3e-9]), (1, 3e-9))
        self.assertEqual(ber.worst([3e-9, 1e-12]), (0, 3e-9))
        with self.assertRaises(ValueError):
            ber.worst([])

    def test_zero_after_a_strong_one_is_the_worst_bit(self):
        parameters = ideal_parameters(residue_fc_na=2e-4, sigma_fc=0.1)
        code, half = 44, 1
        bits = [1, 0, 0, 1]
        currents = [2000.0, 20.0, 20.0, 250.0]
        probabilities = ber.error_probabilities(parameters, bits, currents, code, half)
        self.assertEqual(ber.worst(probabilities)[0], 1)
        # the pattern repeats, so the first bit follows the last
        rotated = ber.error_probabilities(parameters, [0, 0, 1, 1], [20.0, 20.0, 250.0, 2000.0],
                                          code, half)
        self.assertEqual(ber.worst(rotated)[0], 0)

        # the zero at index 1: 21 nA against a threshold of 115 nA, 0.4 fC residue
        drawn = parameters.dac.drawn_na(code, half)
        charge = 7.5e-3 * (20 + 1 + drawn) + 2e-4 * 2000
        sigma = ber.bit_sigma_fc(parameters, 20.0)
        self.assertAlmostEqual(probabilities[1] / ber.q_tail(-charge / sigma), 1.0, places=9)
        self.assertAlmostEqual(charge, 0.1575 - 0.8625 + 0.4, places=9)

    def test_offset_raises_the_error_of_a_one(self):
        parameters = ideal_parameters(offset_fc=0.3)
        probabilities = ber.error_probabilities(parameters, [1], [250.0], 44, 1)
        charge = ber.sampled_charges(parameters, [250.0], 44, 1)[0]
        sigma = ber.bit_sigma_fc(parameters, 250.0)
        self.assertAlmostEqual(probabilities[0] / ber.q_tail((charge - 0.3) / sigma), 1.0, places=9)

    def test_margins_take_the_smallest_in_both_orders(self):
        parameters = ideal_parameters()
        bits = [1, 1, 0, 0]
        currents = [250.0, 2000.0, 20.0, 100.0]
        ones, zeros = ber.margins_fc(parameters, bits, currents, 44, 1)
        ones_reversed, zeros_reversed = ber.margins_fc(parameters, bits[::-1], currents[::-1], 44, 1)
        self.assertAlmostEqual(ones, 7.5e-3 * (250 + 1 - 115), places=9)
        self.assertAlmostEqual(zeros, -7.5e-3 * (100 + 1 - 115), places=9)
        self.assertAlmostEqual(ones, ones_reversed, places=12)
        self.assertAlmostEqual(zeros, zeros_reversed, places=12)


# ----------------------------------------------------------------------------
# Calibration and outcome weighting
# ----------------------------------------------------------------------------

class Calibration(unittest.TestCase):

    def test_balance_of_an_ideal_dac(self):
        # dark margin with Q high is zero where 7.5 R = 1 + 552.5 + 3.75
        self.assertAlmostEqual(ber.balance_half_steps(ideal_parameters()), 557.25 / 7.5 - 0.5,
                               places=9)

    def test_static_charge_and_offset_move_the_balance(self):
        step = 7.5 * 7.5e-3
        base = ber.balance_half_steps(ideal_parameters())
        self.assertAlmostEqual(ber.balance_half_steps(ideal_parameters(static_fc=step)) - base,
                               1.0, places=9)
        self.assertAlmostEqual(ber.balance_half_steps(ideal_parameters(offset_fc=step)) - base,
                               -1.0, places=9)

    def test_sigma_in_half_steps(self):
        parameters = ideal_parameters(sigma_fc=0.05625)
        self.assertAlmostEqual(ber.sigma_half_steps(parameters), 1.0, places=12)
        parameters.dac.unit_na = 13.5
        self.assertAlmostEqual(ber.sigma_half_steps(parameters), 15.0 / 13.5, places=12)

    def test_operating_code(self):
        self.assertEqual(ber.operating_code(73), (44, 1))
        self.assertEqual(ber.operating_code(126), (63, 0))
        with self.assertRaises(ValueError):
            ber.operating_code(128)

    def test_two_code_weighting(self):
        outcomes = {74: 0.75, 72: 0.25}
        per_outcome = {74: [1e-12, 1e-6], 72: [1e-9, 1e-3]}
        weighted = ber.weighted_probabilities(outcomes, per_outcome)
        self.assertAlmostEqual(weighted[0] / (0.75e-12 + 0.25e-9), 1.0, places=12)
        self.assertAlmostEqual(weighted[1] / (0.75e-6 + 0.25e-3), 1.0, places=12)
        self.assertEqual(ber.worst(weighted)[0], 1)

    def test_unseen_results_bound(self):
        parameters = ideal_parameters(sigma_fc=0.1)
        bits = [1, 0]
        currents = [250.0, 20.0]
        below = max(ber.error_probabilities(parameters, bits, currents, 44, 0))
        above = max(ber.error_probabilities(parameters, bits, currents, 45, 0))
        bound = ber.unseen_bound(parameters, {73: 1.0}, 100, bits, currents)
        self.assertAlmostEqual(bound / (0.03 * max(below, above)), 1.0, places=12)
        self.assertAlmostEqual(ber.unseen_bound(parameters, {73: 1.0}, 100, bits[::-1],
                                                currents[::-1]) / bound, 1.0, places=12)

    def test_weighting_needs_whole_distribution(self):
        with self.assertRaises(ValueError):
            ber.weighted_probabilities({74: 0.5, 72: 0.25}, {74: [0.0], 72: [0.0]})
        with self.assertRaises(ValueError):
            ber.weighted_probabilities({74: 0.5, 72: 0.5}, {74: [0.0], 72: [0.0, 0.0]})


# ----------------------------------------------------------------------------
# Bit-error ratio against the '1' current
# ----------------------------------------------------------------------------

class OneCurrent(unittest.TestCase):

    def test_current_at_a_target_ratio(self):
        # With one outcome and no residue the worst '1' sits at Q^-1(1e-9) =
        # 5.9978 sigma above a threshold of 115 nA less the 1 nA dark current.
        parameters = ideal_parameters(sigma_fc=0.1)
        current = ber.one_current_for(parameters, {73: 1.0}, 1e-9)
        margin = 7.5e-3 * (current + 1 - 115)
        self.assertAlmostEqual(margin / ber.bit_sigma_fc(parameters, current), 5.9978, places=3)
        self.assertAlmostEqual(current, 114 + 5.9978 * 0.1 / 7.5e-3, delta=1.0)

    def test_a_worse_outcome_raises_the_current(self):
        parameters = ideal_parameters(sigma_fc=0.1)
        alone = ber.one_current_for(parameters, {73: 1.0}, 1e-9)
        mixed = ber.one_current_for(parameters, {73: 0.5, 75: 0.5}, 1e-9)
        self.assertGreater(mixed, alone + 10)

    def test_first_crossing_of_a_ratio_that_rises_again(self):
        # A large residue makes strong ones hurt the next zero, so the ratio
        # falls below the target and rises above it again before 2 uA.
        parameters = ideal_parameters(sigma_fc=0.1, residue_fc_na=3e-4)
        current = ber.one_current_for(parameters, {73: 1.0}, 1e-9)
        self.assertGreater(ber.pattern_ber(parameters, {73: 1.0}, 2000.0), 1e-9)
        self.assertLess(current, 300.0)
        self.assertAlmostEqual(ber.pattern_ber(parameters, {73: 1.0}, current) / 1e-9, 1.0,
                               delta=0.01)

    def test_floor_lies_between_the_ends(self):
        parameters = ideal_parameters(sigma_fc=0.1, residue_fc_na=3e-4)
        floor = ber.ratio_floor(parameters, {73: 1.0})
        self.assertLess(floor, 1e-10)
        self.assertLess(floor, ber.pattern_ber(parameters, {73: 1.0}, 2000.0))
        self.assertLess(floor, ber.pattern_ber(parameters, {73: 1.0}, 150.0))

    def test_unreachable_target_fails(self):
        with self.assertRaises(ValueError):
            ber.one_current_for(ideal_parameters(sigma_fc=0.1), {73: 1.0}, 1e-9, high_na=150.0)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

class Agreement(unittest.TestCase):

    def test_floor_and_fraction_in_both_orders(self):
        index, ratio = ber.agreement([1.0, 20.0], [1.05, 21.0])
        self.assertEqual(index, 1)
        self.assertAlmostEqual(ratio, 1.0 / 1.05, places=12)
        index, ratio = ber.agreement([20.0, 1.0], [21.0, 1.05])
        self.assertEqual(index, 0)
        self.assertAlmostEqual(ber.agreement([0.3], [0.25])[1], 0.5, places=12)

    def test_lengths_must_match(self):
        with self.assertRaises(ValueError):
            ber.agreement([1.0], [1.0, 2.0])


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

class SimulationOutput(unittest.TestCase):

    def test_figures(self):
        text = "gain_v_per_fc = 1.95e-02\nwindow_ns           =  7.87\n"
        self.assertEqual(read_figures(text, ["gain_v_per_fc", "window_ns"], "log"),
                         {"gain_v_per_fc": 0.0195, "window_ns": 7.87})

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(RunError):
            read_figures("window_ns = 7.87\n", ["gain_v_per_fc"], "log")
        with self.assertRaises(RunError):
            read_figures("gain_v_per_fc = nan\n", ["gain_v_per_fc"], "log")
        with self.assertRaises(RunError):
            read_figures("gain_v_per_fc = 1.9.5\n", ["gain_v_per_fc"], "log")
        with self.assertRaises(RunError):
            read_figures("", ["offset_mv"], "log")

    def test_failed_measure_fails(self):
        check_log("Note: no compatibility mode selected!\n", "log")
        with self.assertRaises(RunError):
            check_log("meas tran sample_one failed!\n", "log")
        with self.assertRaises(RunError):
            check_log("Error: no such vector missing_vector\n", "log")

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunError):
                bench.run(["false"], Path(folder), "run.log", "false")

    def waveform(self, supply=1.8):
        # CLK rises through VDD/2 at 10.05 ns; OUT - VREF rises 2 mV/ns
        lines = [" ".join(bench.SAMPLE_COLUMNS)]
        for step in range(0, 2001):
            time = step * 1e-11
            clock = 0.0 if time < 10e-9 else min(supply, (time - 10e-9) / 100e-12 * supply)
            lines.append(f"{time:.6e} {clock:.6e} {0.8 + 2e6 * time:.9e} 0.8 {supply}")
        return "\n".join(lines) + "\n"

    def test_sample_at_the_clock_edge(self):
        rows = read_table(self.waveform(), bench.SAMPLE_COLUMNS, "table")
        samples = samples_at_edges(rows, [10e-9], 1e-9)
        self.assertAlmostEqual(samples[0], 2e6 * 10.05e-9, places=9)

    def test_missing_edge_fails(self):
        rows = read_table(self.waveform(), bench.SAMPLE_COLUMNS, "table")
        with self.assertRaises(RunError):
            samples_at_edges(rows, [15e-9], 1e-9)

    def test_garbled_table_fails(self):
        text = self.waveform()
        with self.assertRaises(RunError):
            read_table(text.replace("0.8 1.8", "0.8 x", 1), bench.SAMPLE_COLUMNS, "table")
        with self.assertRaises(RunError):
            read_table(text.replace("v(vdd)", ""), bench.SAMPLE_COLUMNS, "table")
        with self.assertRaises(RunError):
            read_table("", bench.SAMPLE_COLUMNS, "table")
        lines = text.splitlines()
        with self.assertRaises(RunError):
            read_table("\n".join(lines[:5] + lines[3:]), bench.SAMPLE_COLUMNS, "table")


class DeckPreparation(unittest.TestCase):

    def test_cells_dropped_and_includes_resolved(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "deck.sp"
            source.write_text("title\n.include circuits/frontend.spice\n"
                              ".include benches/core_drive.spice\n.control\ntran 1n 2n\n"
                              ".endc\n.end\n")
            deck = bench.prepare_deck(source, "/h.spice", "/n.spice").splitlines()
        self.assertEqual(deck[:3], ["title", ".include /h.spice", ".include /n.spice"])
        self.assertNotIn(".include circuits/frontend.spice", deck)
        self.assertIn(f".include {bench.ROOT / 'benches/core_drive.spice'}", deck)
        self.assertEqual(deck[-3:], ["tran 1n 2n", ".endc", ".end"])

    def test_empty_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "deck.sp"
            source.write_text("")
            with self.assertRaises(RunError):
                bench.prepare_deck(source, "/h.spice", "/n.spice")


# ----------------------------------------------------------------------------
# Charge at the comparator from the chain
# ----------------------------------------------------------------------------

CHAIN_LIGHT_NA = [0.0] * 6 + [2000.0, 0.0, 0.0, 0.0, 250.0]


def chain_waveform(charges_fc, gain):
    """CLK rising every 10 ns from 10 ns; OUT - VREF holds window k's charge
    from 5 ns before to 5 ns after the edge that ends it."""
    lines = [" ".join(bench.SAMPLE_COLUMNS)]
    for step in range(0, 11501):
        time = step * 1e-11
        phase = time % 10e-9
        clock = 1.8 if 0.1e-9 <= phase < 5e-9 and time > 5e-9 else 0.0
        window = min(len(charges_fc) - 1, max(0, round(time / 10e-9) - 1))
        lines.append(f"{time:.6e} {clock} {0.8 + gain * charges_fc[window]:.9e} 0.8 1.8")
    return "\n".join(lines) + "\n"


def dac_figures(dac):
    figures = {f"bit{index}_na": value for index, value in enumerate(dac.bits_na)}
    figures.update(iin_code0_na=dac.code0_na, half_na=dac.half_na,
                   quarter_na=dac.quarter_na, unit_na=dac.unit_na)
    return figures


class Chain(unittest.TestCase):

    def test_charges_at_the_named_edges(self):
        charges = [0.01 * index for index in range(len(CHAIN_LIGHT_NA))]
        rows = read_table(chain_waveform(charges, 0.02), bench.SAMPLE_COLUMNS, "table")
        found = bench.chain_charges(rows, 0.02)
        for name, edge_ns in bench.CHAIN_EDGES_NS.items():
            self.assertAlmostEqual(found[name], charges[round(edge_ns / 10) - 1], places=6)

    def test_short_run_or_bad_gain_fails(self):
        charges = [0.0] * len(CHAIN_LIGHT_NA)
        rows = read_table(chain_waveform(charges, 0.02), bench.SAMPLE_COLUMNS, "table")
        with self.assertRaises(RunError):
            bench.chain_charges(rows[:10000], 0.02)
        with self.assertRaises(RunError):
            bench.chain_charges(rows, 0.0)

    def test_parameters_recovered_from_known_charges(self):
        expected = ideal_parameters(static_fc=-0.18, residue_fc_na=7e-5, window_ns=7.9)
        charges = ber.sampled_charges(expected, CHAIN_LIGHT_NA, bench.HELD_CODE,
                                      bench.HELD_HALF, periodic=False)
        chain = {name: charges[round(edge_ns / 10) - 1]
                 for name, edge_ns in bench.CHAIN_EDGES_NS.items()}
        found = bench.parameters_from(chain, 0.02, {"offset_mv": 1.4},
                                      dac_figures(expected.dac), 0.09)
        self.assertAlmostEqual(found.window_ns, 7.9, places=9)
        self.assertAlmostEqual(found.residue_fc_na, 7e-5, places=12)
        self.assertAlmostEqual(found.static_fc, -0.18, places=9)
        self.assertAlmostEqual(found.offset_fc, 0.07, places=12)
        self.assertEqual(found.dac.bits_na, expected.dac.bits_na)

    def test_dark_weak_bit_fails(self):
        chain = dict.fromkeys(bench.CHAIN_EDGES_NS, 0.1)
        with self.assertRaises(RunError):
            bench.parameters_from(chain, 0.02, {"offset_mv": 1.4},
                                  dac_figures(ideal_parameters().dac), 0.09)


class BiasReference(unittest.TestCase):

    def test_currents_follow_idac(self):
        dac = dac_figures(ideal_parameters().dac)
        scaled = bench.referred_to_bias(dac, 912.0)
        self.assertAlmostEqual(scaled["unit_na"], 14.25, places=9)
        self.assertAlmostEqual(scaled["bit5_na"], 456.0, places=9)
        self.assertAlmostEqual(scaled["iin_code0_na"], 552.5 * 0.95, places=9)
        higher = bench.referred_to_bias(dac, 1008.0)
        self.assertAlmostEqual(higher["unit_na"], 15.75, places=9)

    def test_missing_reference_fails(self):
        dac = dac_figures(ideal_parameters().dac)
        for idac_na in (0.0, -960.0, float("nan")):
            with self.assertRaises(RunError):
                bench.referred_to_bias(dac, idac_na)


# ----------------------------------------------------------------------------
# Noisy logic bench output
# ----------------------------------------------------------------------------

class NoisyBench(unittest.TestCase):

    def test_histogram(self):
        text = "result 73 1500\nresult 74 500\ncalibrations = 2000\n"
        self.assertEqual(read_histogram(text, "bench"), {73: 0.75, 74: 0.25})

    def test_missing_or_garbled_output_fails(self):
        for text in ["",
                     "result 73 1500\nresult 74 500\n",
                     "result 73 1500\nresult 74 400\ncalibrations = 2000\n",
                     "result 73 15x0\nresult 74 500\ncalibrations = 2000\n",
                     "result 73 2000\ncalibrations = 2000\nresult 74 1\n",
                     "result 130 2000\ncalibrations = 2000\n",
                     "ERROR: missing +sigma\n"]:
            with self.assertRaises(RunError, msg=text):
                read_histogram(text, "bench")

    def test_absent_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunError):
                bench.run(["vvp", "-n", str(Path(folder) / "noisy.vvp"), "+sigma=1",
                           "+balance=73", "+calibrations=10", "+seed=1"],
                          Path(folder), "noisy.log", "noisy logic bench")


if __name__ == "__main__":
    unittest.main()
