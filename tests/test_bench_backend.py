import re

import pytest

from mekar import spice

BENCH = spice.ROOT / "benches" / "backend.sp"
STANDIN = spice.ROOT / "tests" / "cases" / "backend_standin.sp"

# the stand-in's track-and-hold lags a ramp by its time constant, 50 ohm x 0.1 pF
TRACK = 5

# words checked by the bench: first bit of each, main run and late run
MAIN_WORDS = [4 + 8 * k for k in range(6)]
LATE_WORDS = [6 + 8 * k for k in range(4)]


def sent_bits():
    found = re.search(r"^compose data values ([01 ]+)$", BENCH.read_text(), re.M)
    if not found:
        raise AssertionError(f"{BENCH} has no 'compose data values' line")
    return [int(bit) for bit in found.group(1).split()]


def standin(*changes):
    """The stand-in cells with each (old, new) line replaced."""
    text = STANDIN.read_text()
    for old, new in changes:
        if old not in text:
            raise AssertionError(f"{STANDIN} has no line {old!r}")
        text = text.replace(old, new)
    return text


def measure(folder, *changes):
    title, body = BENCH.read_text().split("\n", 1)
    for cell in ("dfe_select", "demux"):
        line = f".include spice/{cell}.sp\n"
        if line not in body:
            raise AssertionError(f"{BENCH} does not include spice/{cell}.sp")
        body = body.replace(line, "")
    deck = f"{title}\n.param vdd=1.2\n{standin(*changes)}\n{body}"
    return spice.figures(spice.run(deck, folder, name="backend"))


def failure(folder, *changes):
    with pytest.raises(spice.SpiceError):
        measure(folder, *changes)
    return (folder / "backend.log").read_text()


EVEN_SLOW = (".subckt dfe_select ehp ehn ohp ohn clk clkb d_even d_odd vdd vss even_delay=100p odd_delay=150p",
             ".subckt dfe_select ehp ehn ohp ohn clk clkb d_even d_odd vdd vss even_delay=150p odd_delay=100p")
FIRST_FAST = ("ax0 w0 q0_odd null null x0 x0_b first", "ax0 w0 q0_odd null null x0 x0_b last")
LAST_SLOW = ("axe1 ox q0_odd null null xe1 xe1_b last", "axe1 ox q0_odd null null xe1 xe1_b first")


def test_known_delays(tmp_path):
    found = measure(tmp_path)
    expected = {"bit_errors": 0, "bits_checked": 60, "bit_errors_late_reset": 0,
                # slicer q 200 ps after its clock, odd latch 150 ps, even 100 ps
                "select_delay_ps": 350 + TRACK, "latch_delay_ps": 150 + TRACK,
                "race_margin_ps": 100 + 0.7 * TRACK,
                # flops 11, 51 and 91 ps after the strobe, word clock 10 ps
                "dout_delay_min_ps": 16, "dout_delay_max_ps": 81,
                "clk_word_mhz": 250, "current_ua": 100}
    tolerance = {"select_delay_ps": 2, "latch_delay_ps": 2, "race_margin_ps": 4,
                 "dout_delay_min_ps": 1, "dout_delay_max_ps": 1, "clk_word_mhz": 0.5, "current_ua": 0.5}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=tolerance.get(name, 0)), name


def test_worst_delays_in_both_orders(tmp_path):
    swapped = measure(tmp_path, EVEN_SLOW, FIRST_FAST, LAST_SLOW)
    assert swapped["select_delay_ps"] == pytest.approx(350 + TRACK, abs=2)
    assert swapped["latch_delay_ps"] == pytest.approx(150 + TRACK, abs=2)
    assert swapped["race_margin_ps"] == pytest.approx(100 + 0.7 * TRACK, abs=4)
    assert swapped["dout_delay_min_ps"] == pytest.approx(16, abs=1)
    assert swapped["dout_delay_max_ps"] == pytest.approx(81, abs=1)


def test_inverted_output_is_one_error_a_word(tmp_path):
    found = measure(tmp_path, ("ax3 o3 q0_odd null null x3 x3_b output", "ax3 o3 q0_odd null null x3_b x3 output"))
    assert found["bit_errors"] == len(MAIN_WORDS)
    assert found["bit_errors_late_reset"] == len(LATE_WORDS)


def test_swapped_phases_are_counted(tmp_path):
    # dout0 and dout1 exchanged: wrong wherever the pair differs, twice
    found = measure(tmp_path, ("ax0 w0 q0_odd", "ax0 o4 q0_odd"), ("ax1 o4 q0_odd", "ax1 w0 q0_odd"))
    bits = sent_bits()
    assert found["bit_errors"] == sum(2 * (bits[n] != bits[n + 1]) for n in MAIN_WORDS)
    assert found["bit_errors_late_reset"] == sum(2 * (bits[n] != bits[n + 1]) for n in LATE_WORDS)
    assert found["bit_errors"] > 0


def test_divider_deaf_to_reset_is_caught(tmp_path):
    # free-running from power-up, it matches one release time and not the other
    found = measure(tmp_path, ("arst_b rs rs_b inverter", "arst_b rs_b high\n.model high d_pullup"))
    assert found["bit_errors"] >= 10
    assert found["bit_errors_late_reset"] == 0


def test_stopped_word_clock_fails(tmp_path):
    log = failure(tmp_path, ("aword q0_odd word word_clock", "aword word low\n.model low d_pulldown"))
    assert "backend: error: clk_word rises fewer than" in log


def test_stuck_selection_output_fails(tmp_path):
    log = failure(tmp_path, ("eout_even d_even vss far_even vss 1", "vstuck d_even vss 0"))
    assert "backend: error: the selection latch output of bit" in log


def source_levels(name):
    """Levels of the bench's PWL source NAME, one per bit of its phase, read 300 ps after the sample."""
    text = BENCH.read_text()
    found = re.search(rf"^v{name} {name}_src 0 pwl\((.*?)\)", text, re.M | re.S)
    if not found:
        raise AssertionError(f"{BENCH} has no PWL source v{name}")
    tokens = found.group(1).replace("+", " ").replace("{vdd}", "1").split()
    times = [float(token.rstrip("n")) for token in tokens[0::2]]
    values = [float(token) for token in tokens[1::2]]
    first = 0 if name in ("ehp", "ehn", "e_even") else 1
    levels = {}
    for n in range(first, 64, 2):
        moment = 2.0 + 0.5 * n + 0.3
        later = [i for i, time in enumerate(times) if time <= moment]
        levels[n] = values[later[-1]]
    return levels


def test_sources_match_the_checked_bits():
    from mekar.prbs import prbs7

    sequence = list(prbs7(254))
    bits = sent_bits()
    assert bits == sequence[20:84]
    errors = re.search(r"^compose errs values ([01 ]+)$", BENCH.read_text(), re.M).group(1).split()
    assert [int(bit) for bit in errors] == sequence[80:144]

    # the right slicer is the true bit, the wrong one its last neighbour from bit 4 on
    for name in ("eh", "oh"):
        high, low = source_levels(name + "p"), source_levels(name + "n")
        for n in high:
            before = bits[n - 1] if n else 0
            right, wrong = (high[n], low[n]) if before else (low[n], high[n])
            assert right == bits[n], (name, n)
            assert wrong == (before if n >= 4 else bits[n]), (name, n)
    for name in ("e_even", "e_odd"):
        for n, level in source_levels(name).items():
            assert level == sequence[80 + n], (name, n)
