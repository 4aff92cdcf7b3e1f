import math
import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

from benches import verilate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "model_nominal.txt"
FOLDER = ROOT / "build" / "model_check"
SOURCES = [*verilate.MODEL, ROOT / "benches" / "sv" / "mem_die.sv", ROOT / "benches" / "sv" / "model_check.sv"]
UI = 500.0
DONE = r"^model_check: done, model errors 0$"

_built = []


def bench():
    """The check bench, built once for every test here."""
    if not _built:
        built = verilate.build(SOURCES, "model_check", FOLDER / "verilator")
        print(f"model_check build: {built.cpu_s:.1f} CPU s", file=sys.stderr)
        _built.append(built)
    return _built[0]


def run_case(case, params=NOMINAL, extra=(), expect=(DONE,)):
    return verilate.run(bench().binary, [f"+params={params}", f"+case={case}", *extra], expect=expect)


def line(pattern):
    return re.compile(pattern, re.M)


def printed(output):
    """What a bench printed, less the simulator's own closing lines."""
    return [text for text in output.splitlines() if not text.startswith("- ") and "$finish" not in text]


def parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


def table(values, name):
    return [values[f"{name}_{k}"] for k in range(int(values["step_points"]))]


def instant(values, code, edge):
    """Memory strobe edge to the sampling instant, as the contract sums it."""
    return sum(values[f"{name}_{edge}_ps"] for name in ("dqs_pad", "strx", "gate")) + values[f"dline_{edge}_ps_{code}"] \
        + values[f"aperture_{edge[0]}_ps"]


def half_crossing(values):
    """Age at which the rising step table passes half its final value."""
    rise, dt = table(values, "dq_rise_mv"), values["step_dt_ps"]
    half = rise[-1] / 2
    for k in range(len(rise) - 1, 0, -1):
        if rise[k] >= half > rise[k - 1]:
            return dt * (k - 1 + (half - rise[k - 1]) / (rise[k] - rise[k - 1]))
    raise AssertionError("the rising step never passes half its final value")


def nearest_code(values, wanted):
    return min(range(49), key=lambda code: abs(instant(values, code, "rise") - wanted))


def duty_cycle_error(values, code):
    return abs(sum(values[f"{name}_rise_ps"] - values[f"{name}_fall_ps"] for name in ("dqs_pad", "strx", "gate"))
               + values[f"dline_rise_ps_{code}"] - values[f"dline_fall_ps_{code}"])


def figures(output, pattern):
    found = re.findall(pattern, output, re.M)
    if not found:
        raise AssertionError(f"no line matches {pattern!r}")
    return found


def derived(name, lines, header=()):
    """A copy of the nominal file with lines replaced, added or removed, written under build/."""
    path = FOLDER / "cases" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([*header, *lines]) + "\n")
    return path


def nominal_lines(dropped=()):
    return [line for line in NOMINAL.read_text().splitlines()
            if not line.startswith(tuple(dropped))]


# HAND-COMPUTABLE READ
# DQ steps are linear ramps of 120 mV from 900 to 1100 ps after the launch, so the sampler input crosses 0 mV
# exactly 1000 ps after each transition. A neighbour's transition adds +-5 mV from 1200 to 1300 ps. With both
# neighbours of pin 4 switching opposite to it, its transition bits sit at +-50 mV and the others at +-60 mV
# there, so the eye height is 100 mV (110 mV for pin 0, which has one neighbour). The eye at the 0 mV threshold
# runs from 1000 to 1500 ps after each launch.
RAMP_DT, RAMP_POINTS = 10.0, 150


def ramp_lines():
    lines = [f"step_dt_ps {RAMP_DT:g}", f"step_points {RAMP_POINTS}", "dq_rest_mv -60"]
    ramp = [min(max((k * RAMP_DT - 900) / 200, 0.0), 1.0) * 120 for k in range(RAMP_POINTS)]
    box = [5.0 if 1200 <= k * RAMP_DT <= 1300 else 0.0 for k in range(RAMP_POINTS)]
    for name, values in (("dq_rise_mv", ramp), ("dq_fall_mv", [-v for v in ramp]),
                         ("xt_rise_mv", box), ("xt_fall_mv", [-v for v in box])):
        lines += [f"{name}_{k} {v:g}" for k, v in enumerate(values)]
    for side in ("r", "f"):
        lines += [f"trim_{side}_mv_{n} {(-1 if n >> 4 else 1) * 3.2 * (n & 15):g}" for n in range(32)]
    return lines


def ramp_file():
    return derived("model_ramp.txt", nominal_lines(("step_", "dq_", "xt_", "trim_")) + ramp_lines())


class GateTests(unittest.TestCase):
    def test_edges_lvl_and_margin_for_each_opening(self):
        values = parameters(NOMINAL)
        output = run_case("gate").output
        rows = figures(output, r"^gate offset_ui (\S+) edges (\d+) lvl (\d) margin_ps (\S+)$")
        # Opening (UI from bit 0's rise at the gate's ck): edges with a 65 UI hold, lvl
        expected = {-5.5: (60, 1), -4.5: (62, 1), -3.5: (62, 0), -2.5: (64, 0), -1.5: (64, 0), -0.5: (64, 0),
                    0.5: (62, 1), 1.5: (62, 0), 2.5: (60, 1)}
        self.assertEqual(sorted(float(row[0]) for row in rows), sorted(expected))
        preamble = -4 * UI - values["dqs_pad_rise_ps"] - values["strx_rise_ps"] + values["dqs_pad_fall_ps"] \
            + values["strx_fall_ps"]
        for offset, edges, lvl, margin in rows:
            offset = float(offset)
            with self.subTest(offset=offset):
                self.assertEqual((int(edges), int(lvl)), expected[offset])
                enable = offset * UI
                self.assertAlmostEqual(float(margin), min(enable - preamble, -enable), places=3)

    def test_rstn_clears_edges_and_lvl(self):
        output = run_case("gate").output
        self.assertRegex(output, line(r"^rstn before edges 64 lvl 0$"))
        self.assertRegex(output, line(r"^rstn after edges 0 lvl 0$"))

    def test_return_to_idle_passes_one_rising_edge(self):
        values = parameters(NOMINAL)
        release = 64 * UI + 1000 - values["dqs_pad_rise_ps"] + (values["dqs_pad_rise_ps"] + values["dqs_pad_fall_ps"]) / 2
        swing, idle = values["dqs_swing_mv"], values["idle_mv"]
        crossing = (release + values["idle_tau_ps"] * math.log((idle + swing) / idle)) / UI
        self.assertTrue(67.5 < crossing < 83.5, f"the idle crossing at {crossing:.2f} UI lies outside the case")
        output = run_case("idle").output
        self.assertRegex(output, line(r"^idle offset_ui 67\.5 edges 1 lvl 0$"))
        self.assertRegex(output, line(r"^idle offset_ui 83\.5 edges 0 lvl 1$"))


class ReadTests(unittest.TestCase):
    def test_words_equal_the_bits_sent_at_the_centred_code(self):
        values = parameters(NOMINAL)
        middle = half_crossing(values)
        code = nearest_code(values, middle + UI / 2)
        output = run_case("words", extra=[f"+code={code}"]).output
        self.assertRegex(output, line(r"^words read 8 errors 0 of 576$"))
        self.assertRegex(output, line(r"^write captured 1$"))
        self.assertRegex(output, line(r"^readback read 8 errors 0 of 576$"))
        self.assertNotRegex(output, line(r"^readback: "))
        margin, first, checks, failures = figures(
            output, r"^report gate_margin_ps (\S+) first_bit (\S+) r1_checks (\d+) r1_failures (\d+)$")[0]
        self.assertAlmostEqual(float(margin), 750.0, places=3)
        self.assertAlmostEqual(float(first), (instant(values, code, "rise") - middle) / UI, places=5)
        self.assertEqual((int(checks), int(failures)), (1, 0))
        for pin, eye, sampling, centre, window in figures(
                output, r"^report pin (\d) eye_mv (\S+) margin_ps (\S+) centre_ps (\S+) window_ps (\S+)$"):
            with self.subTest(pin=pin):
                self.assertTrue(60 < float(eye) < 120, eye)
                self.assertTrue(100 < float(sampling) < 250, sampling)
                self.assertTrue(0 <= float(centre) < 60, centre)
                self.assertTrue(200 < float(window) < 500, window)

    def test_hand_computed_eye_margin_centring_and_window(self):
        path = ramp_file()
        values = parameters(path)
        # Two codes whose instants both lie in the crosstalk box, one with F and one with R further from the eye's
        # middle, so the worst of the two is picked in both orders.
        inside = [code for code in range(49)
                  if all(1210 <= instant(values, code, edge) <= 1290 for edge in ("rise", "fall"))]
        further = {edge: [code for code in inside if abs(instant(values, code, edge) - 1250)
                          > abs(instant(values, code, other) - 1250)]
                   for edge, other in (("rise", "fall"), ("fall", "rise"))}
        self.assertTrue(further["rise"] and further["fall"], f"no pair of codes in the box: {inside}")
        for code in (further["fall"][0], further["rise"][0]):
            rise, fall = instant(values, code, "rise"), instant(values, code, "fall")
            with self.subTest(code=code):
                output = run_case("eye", params=path, extra=[f"+code={code}"]).output
                self.assertRegex(output, line(r"^words read 8 errors 0 of 576$"))
                margin, first, checks, failures = figures(
                    output, r"^report gate_margin_ps (\S+) first_bit (\S+) r1_checks (\d+) r1_failures (\d+)$")[0]
                self.assertAlmostEqual(float(first), (rise - 1000) / UI, places=5)
                reports = self.reports(output)
                sampling = min(min(t - 1000, 1500 - t) for t in (rise, fall))
                centre = max(abs(t - 1250) for t in (rise, fall))
                window = UI - duty_cycle_error(values, code) - 40 - 14 * 1.5
                for pin, eye in ((4, 100.0), (0, 110.0)):
                    self.assertAlmostEqual(reports[pin][0], eye, places=3)
                    self.assertAlmostEqual(reports[pin][1], sampling, places=2)
                    self.assertAlmostEqual(reports[pin][2], centre, places=2)
                    self.assertAlmostEqual(reports[pin][3], window, places=2)

    def test_die_offsets_move_the_eye_edges(self):
        path = ramp_file()
        values = parameters(path)
        code = nearest_code(values, 1250.0)
        rise, fall = instant(values, code, "rise"), instant(values, code, "fall")
        die = CASES / "model_die_offsets.txt"
        output = run_case("eye", params=path, extra=[f"+code={code}", f"+die={die}"]).output
        self.assertIn(f"die offsets {die}", output)
        reports = self.reports(output)
        # A +30 mV threshold is crossed 50 ps later on rising ramps and 50 ps earlier on falling ones, so the eye
        # of that sampler narrows to 400 ps: R of pin 4 and F of pin 0.
        window = 400 - duty_cycle_error(values, code) - 40 - 14 * 1.5
        self.assertAlmostEqual(reports[4][1], min(rise - 1050, 1450 - rise, fall - 1000, 1500 - fall), places=2)
        self.assertAlmostEqual(reports[0][1], min(rise - 1000, 1500 - rise, fall - 1050, 1450 - fall), places=2)
        for pin in (0, 4):
            self.assertAlmostEqual(reports[pin][3], window, places=2)

    def reports(self, output):
        return {int(pin): [float(v) for v in rest] for pin, *rest in figures(
            output, r"^report pin (\d) eye_mv (\S+) margin_ps (\S+) centre_ps (\S+) window_ps (\S+)$")}

    def test_thousand_reads(self):
        values = parameters(NOMINAL)
        code = nearest_code(values, half_crossing(values) + UI / 2)
        done = run_case("reads", extra=[f"+code={code}", "+reads=1000", "+limit_cycles=20000000"])
        print(f"model_check 1000 reads: {done.cpu_s:.2f} CPU s", file=sys.stderr)
        self.assertRegex(done.output, line(r"^reads 1000 errors 0 r1_checks 1000 r1_failures 0$"))


class MemoryDieTests(unittest.TestCase):
    def test_preamble_beats_glitch_and_failing_pins(self):
        values = parameters(NOMINAL)
        code = nearest_code(values, half_crossing(values) + UI / 2)
        output = run_case("knobs", extra=[f"+code={code}"]).output
        # A 2 UI preamble leaves two low-strobe openings, and an early opening on the idle high keeps all 64
        # edges with a 65 UI hold. Without a preamble bit 0's rise is no edge, so the gate starts at bit 2.
        # Two extra beats add two edges to a gate opened in the idle, and the glitch turns lvl to 0.
        for expected in ("knob preamble 2 offset_ui -3.5 edges 62 lvl 1", "knob preamble 2 offset_ui -2.5 edges 64 lvl 1",
                         "knob preamble 2 offset_ui -1.5 edges 64 lvl 0", "knob preamble 2 offset_ui -0.5 edges 64 lvl 0",
                         "knob preamble 0 offset_ui -0.5 edges 60 lvl 1", "knob beats 2 offset_ui -8.5 edges 66 lvl 1",
                         "knob failing words 8 errors 0 inverted 1 pattern 1", "knob stuck words 8 errors 0 high 1"):
            self.assertRegex(output, line(rf"^{re.escape(expected)}$"))
        # The glitch's low merges with the preamble at the gate's ck, but the margin still counts from the
        # preamble's start, 1.5 UI after the opening.
        margin = float(figures(output, r"^knob glitch offset_ui -5\.5 edges 60 lvl 0 margin_ps (\S+)$")[0])
        preamble = -4 * UI - values["dqs_pad_rise_ps"] - values["strx_rise_ps"] + values["dqs_pad_fall_ps"] \
            + values["strx_fall_ps"]
        self.assertAlmostEqual(margin, -5.5 * UI - preamble, places=3)


class FirstBitTests(unittest.TestCase):
    def test_r1_fires_when_dq_arrives_a_bit_early(self):
        values = parameters(NOMINAL)
        code = nearest_code(values, half_crossing(values) + UI / 2)
        shift = round(UI / values["step_dt_ps"])
        moved = []
        for name in ("dq_rise_mv", "dq_fall_mv"):
            old = table(values, name)
            moved += [f"{name}_{k} {old[min(k + shift, len(old) - 1)]:g}" for k in range(len(old))]
        header = ["# Deliberate test bug: the DQ step tables of the nominal file are moved one UI earlier, so the",
                  "# edge launched with bit 0 samples bit 1 and the model's R1 assertion must fire."]
        path = derived("model_r1_bug.txt", nominal_lines(("dq_rise_mv", "dq_fall_mv")) + moved, header)
        output = run_case("reads", params=path, extra=[f"+code={code}", "+reads=2"], expect=(r"^model_check: done",)).output
        self.assertRegex(output, line(r"^lane_model: R1 assertion failed at .* samples at 1\.\d+ of bit 0"))
        self.assertRegex(output, line(r"^reads 2 errors [1-9]\d* r1_checks 2 r1_failures 2$"))


class IdleNoiseTests(unittest.TestCase):
    def test_noise_below_the_idle_level_adds_no_edge(self):
        self.assertRegex(run_case("noise", extra=["+idle_noise_mv=60"]).output, line(r"^noise edges 64$"))

    def test_noise_above_the_idle_level_adds_edges_and_repeats_by_seed(self):
        first = run_case("noise", extra=["+idle_noise_mv=500", "+seed=1"]).output
        again = run_case("noise", extra=["+idle_noise_mv=500", "+seed=1"]).output
        count = int(figures(first, r"^noise edges (\d+)$")[0])
        self.assertGreater(count, 64)
        self.assertEqual(printed(first), printed(again))

    def test_noise_lows_shorter_than_the_gate_takes_add_no_edge(self):
        # At 300 mV peak the noise crosses zero, but no low it makes lasts gate_low_ps, so the latch never opens.
        self.assertRegex(run_case("noise", extra=["+idle_noise_mv=300", "+seed=1"]).output, line(r"^noise edges 64$"))


class CalibrationTests(unittest.TestCase):
    def test_ones_against_trim_code_with_cal_closed(self):
        output = run_case("cal").output
        counts = {int(code): (int(r), int(f)) for code, r, f in figures(output, r"^cal code (\d+) ones_r (\d+) ones_f (\d+) of 288$")}
        self.assertEqual(sorted(counts), [0, 1, 16, 17])
        # Each count of 288 decisions against 1 mV rms of noise, from the file's threshold at that code, to within
        # five binomial sigma. The file puts +1 4 to 5 mV above code 0 and -1 4 to 5 mV below it, across zero.
        values = parameters(NOMINAL)
        for code, found in counts.items():
            for sampler, ones in zip("rf", found):
                share = 0.5 * math.erfc(values[f"trim_{sampler}_mv_{code}"] / math.sqrt(2))
                spread = 5 * math.sqrt(288 * share * (1 - share)) + 2
                with self.subTest(code=code, sampler=sampler):
                    self.assertLessEqual(abs(ones - 288 * share), spread, (share, ones))
        self.assertTrue(all(ones <= 2 for ones in counts[1]), counts[1])
        self.assertTrue(all(ones > 144 for ones in counts[17]), counts[17])


class DriverEnableTests(unittest.TestCase):
    def early_file(self, enables):
        """The nominal file with the drivers of the enables named turning on and off 5.1 ns ahead of their bits."""
        header = [f"# Deliberate test bug: the drivers of {' and '.join(enables)} turn on and off 5.1 ns ahead of the bits",
                  "# of their words, as they did while the enables bypassed the serialisers' word of latency."]
        moved = [f"{enable}_{edge}_ps -5100" for enable in enables for edge in ("on", "off")]
        return derived(f"model_early_{'_'.join(enables)}.txt", nominal_lines(tuple(f"{enable}_" for enable in enables))
                       + moved, header)

    def test_calibration_burst_with_its_enables(self):
        output = run_case("calburst").output
        self.assertRegex(output, line(r"^calburst edges 64 words 8$"))

    def test_strobe_on_with_the_enable_loses_its_first_period(self):
        # The strobe's first low after its driver comes on is shorter than gate_low_ps, as on the transistors.
        values = parameters(NOMINAL)
        first_low = 250 - values["oe_dqs_on_ps"] + values["strx_rise_ps"] - values["strx_fall_ps"]
        self.assertLess(first_low, values["gate_low_ps"])
        output = run_case("calburst_together").output
        self.assertRegex(output, line(r"^calburst edges 62 words 7$"))

    def test_enables_ahead_of_their_bits_cut_the_calibration_burst(self):
        output = run_case("calburst", params=self.early_file(["oe_dqs"])).output
        edges, words = (int(value) for value in figures(output, r"^calburst edges (\d+) words (\d+)$")[0])
        self.assertLess(edges, 64)
        self.assertLess(words, 8)

    def test_enables_ahead_of_their_bits_lose_the_write_tail(self):
        good = run_case("words").output
        self.assertRegex(good, line(r"^readback read 8 errors 0 of 576$"))
        output = run_case("words", params=self.early_file(["oe_dq"])).output
        self.assertRegex(output, line(r"^readback: pin \d+ word 7 was not the word written$"))
        self.assertNotRegex(output, line(r"^readback: pin \d+ word [0-5] was not the word written$"))


class DelayCodeTests(unittest.TestCase):
    def test_a_code_that_is_not_thermometer_is_reported(self):
        output = run_case("sel", expect=(r"^model_check: done",)).output
        self.assertRegex(output, line(r"^lane_model: error at .*sel 000000000005 is not a thermometer code"))
        self.assertRegex(output, line(r"^sel errors 1 code 2$"))
        self.assertRegex(output, line(r"^sel errors 1 code 30$"))


class ParameterFileTests(unittest.TestCase):
    def fails(self, params, pattern, extra=()):
        with self.assertRaises(verilate.VerilatorError) as caught:
            run_case("start", params=params, extra=extra)
        self.assertRegex(caught.exception.output, pattern)

    def test_small_files(self):
        cases = {"model_bad_missing.txt": r"model_bad_missing\.txt: parameter vddq_v is missing",
                 "model_bad_repeated.txt": r"model_bad_repeated\.txt line 3: parameter vdd_v is repeated \(first on line 1\)",
                 "model_bad_garbled.txt": r"model_bad_garbled\.txt line 1: parameter vdd_v is garbled: '1,8' is not a number",
                 "model_bad_range.txt": r"model_bad_range\.txt line 1: parameter vdd_v = 18 lies outside its range"}
        for name, pattern in cases.items():
            with self.subTest(name=name):
                self.fails(CASES / name, pattern)

    def test_table_elements(self):
        lines = nominal_lines()
        cases = {
            "missing.txt": ([line for line in lines if not line.startswith("dline_fall_ps_17 ")],
                            r"missing\.txt: parameter dline_fall_ps_17 is missing"),
            "repeated.txt": (lines + ["xt_rise_mv_0 0"], r"repeated\.txt line \d+: parameter xt_rise_mv_0 is repeated"),
            "garbled.txt": ([re.sub(r"^trim_f_mv_5 .*", "trim_f_mv_5 1.2.3", line) for line in lines],
                            r"garbled\.txt line \d+: parameter trim_f_mv_5 is garbled: '1\.2\.3' is not a number"),
            "range.txt": ([re.sub(r"^dq_fall_mv_3 .*", "dq_fall_mv_3 5000", line) for line in lines],
                          r"range\.txt line \d+: parameter dq_fall_mv_3 = 5000 lies outside its range"),
            "beyond.txt": (lines + [f"dq_rise_mv_{int(parameters(NOMINAL)['step_points'])} 1"], r"lies beyond step_points"),
            "unknown.txt": (lines + ["dqs_swing_v 0.4"], r"unknown parameter dqs_swing_v"),
            "novalue.txt": ([re.sub(r"^idle_mv .*", "idle_mv", line) for line in lines], r"parameter idle_mv has no value"),
            "twovalues.txt": ([re.sub(r"^idle_mv .*", "idle_mv 133 mV", line) for line in lines],
                              r"parameter idle_mv is garbled: more than one value"),
            "whole.txt": ([re.sub(r"^step_points .*", "step_points 400.5", line) for line in lines], r"step_points = 400\.5 is not a whole number"),
            "step.txt": ([re.sub(r"^(dq_rise_mv_\d+) .*", r"\1 -1", line) for line in lines],
                         r"parameter dq_rise_mv_\d+ = -1 is out of range: a rising step must settle above its start"),
        }
        for name, (text, pattern) in cases.items():
            with self.subTest(name=name):
                self.fails(derived(name, text), pattern)

    def test_die_file_and_plusargs(self):
        die = [line for line in (CASES / "model_die_offsets.txt").read_text().splitlines() if not line.startswith("offset_f_mv_8")]
        self.fails(NOMINAL, r"die_missing\.txt: parameter offset_f_mv_8 is missing", [f"+die={derived('die_missing.txt', die)}"])
        self.fails(NOMINAL, r"\+jitter_ps=abc is not a number", ["+jitter_ps=abc"])
        with self.assertRaises(verilate.VerilatorError) as caught:
            verilate.run(bench().binary, ["+case=start"])
        self.assertRegex(caught.exception.output, r"no parameter file given")

    def test_start_line_states_file_noise_and_jitter(self):
        output = run_case("start", extra=["+idle_noise_mv=66", "+sampler_noise_mv=0.5", "+jitter_ps=2", "+seed=7"]).output
        self.assertIn(f"lane_model: parameters {NOMINAL} (1.80 V, 0.40 V, 25 C), die offsets none, idle noise 66.0 mV peak, "
                      "sampler noise 0.50 mV rms, jitter 2.00 ps rms, seed 7", output)


class IcarusTests(unittest.TestCase):
    """The model also runs in Icarus, which the logic's reset test uses: same output, noise included."""

    def test_icarus_gives_the_same_output(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("iverilog is not on PATH")
        folder = FOLDER / "icarus"
        folder.mkdir(parents=True, exist_ok=True)
        compiled = folder / "model_check.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, SOURCES)], check=True, capture_output=True,
                       text=True, timeout=600)
        for case in (["+case=noise", "+idle_noise_mv=300"], ["+case=cal"], ["+case=knobs", "+code=12"]):
            with self.subTest(case=case):
                plusargs = [f"+params={NOMINAL}", *case]
                done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True, timeout=600)
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
                self.assertEqual(printed(done.stdout), printed(run_case(case[0][6:], extra=case[1:]).output))


class RunnerTests(unittest.TestCase):
    def test_a_build_error_raises(self):
        broken = FOLDER / "cases" / "broken.sv"
        broken.parent.mkdir(parents=True, exist_ok=True)
        broken.write_text("module broken;\n  initial begin\n    undeclared = 1;\n  end\nendmodule\n")
        with self.assertRaises(verilate.VerilatorError):
            verilate.build([broken], "broken", FOLDER / "broken")

    def test_a_missing_line_and_a_fatal_raise(self):
        with self.assertRaises(verilate.VerilatorError):
            run_case("start", expect=(DONE, r"^a line the bench never prints$"))
        with self.assertRaises(verilate.VerilatorError):
            run_case("no_such_case")


if __name__ == "__main__":
    unittest.main()
