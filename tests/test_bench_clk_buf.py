import pytest

from mekar import spice

BENCH = spice.ROOT / "benches" / "clk_buf.sp"
EDGE = 20e-12


def control():
    text = BENCH.read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise AssertionError(f"{BENCH} has no .control block")
    return text[start:end + len(".endc")]


def clocks(insertion, high, skew_rise, skew_fall):
    """clk and clkb as known pulses against a clock input crossing at 50 ps + n ns.

    clkb falls skew_rise after clk rises and rises skew_fall after clk falls.
    """
    delay = 50e-12 + insertion - EDGE / 2
    low_b = high + skew_fall - skew_rise
    return [f"vclk clk 0 pulse(0 1.2 {delay:.6e} {EDGE} {EDGE} {high - EDGE:.6e} 1n)",
            f"vclkb clkb 0 pulse(1.2 0 {delay + skew_rise:.6e} {EDGE} {EDGE} {low_b - EDGE:.6e} 1n)"]


def measure(outputs, folder):
    lines = ["clk_buf measurement on known waveforms",
             "vvdd vdd 0 1.2", "vvddc vddc 0 1.2", "rload vddc 0 1.2k",
             "vckp ck_p 0 pulse(0.725 0.975 0 100p 100p 400p 1n)",
             "vckn ck_n 0 pulse(0.975 0.725 0 100p 100p 400p 1n)",
             *outputs, control(), ".end"]
    return spice.figures(spice.run("\n".join(lines) + "\n", folder))


def expected(insertion, high, skew_rise, skew_fall):
    high_b = 1e-9 - high - skew_fall + skew_rise
    rise_b = 50e-12 + insertion + high + skew_fall
    return {"insertion_ps": insertion * 1e12,
            "insertion_clkb_ps": (rise_b - 550e-12) * 1e12,
            "duty_pct": high / 1e-9 * 100,
            "duty_clkb_pct": high_b / 1e-9 * 100,
            "skew_ps": max(abs(skew_rise), abs(skew_fall)) * 1e12,
            "current_ma": 1.0}


@pytest.mark.parametrize("case", [(150e-12, 450e-12, 4e-12, -7e-12),
                                  (150e-12, 550e-12, -7e-12, 4e-12),
                                  (230e-12, 500e-12, 3e-12, 3e-12)])
def test_known_edges(case, tmp_path):
    found = measure(clocks(*case), tmp_path)
    for name, value in expected(*case).items():
        assert found[name] == pytest.approx(value, abs=0.2 if name != "current_ma" else 1e-3), name


def test_skew_picks_worst_edge_pair(tmp_path):
    rise_worse = measure(clocks(150e-12, 500e-12, 9e-12, 2e-12), tmp_path / "rise")
    fall_worse = measure(clocks(150e-12, 500e-12, 2e-12, -9e-12), tmp_path / "fall")
    assert rise_worse["skew_ps"] == pytest.approx(9, abs=0.2)
    assert fall_worse["skew_ps"] == pytest.approx(9, abs=0.2)


def test_inverted_clock_is_not_on_time(tmp_path):
    # clk in antiphase: its rising edge comes half a period late
    found = measure(clocks(650e-12, 500e-12, 0, 0), tmp_path)
    assert found["insertion_ps"] == pytest.approx(650, abs=0.2)


def test_stuck_clock_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="tr1"):
        measure(["vclk clk 0 0", "vclkb clkb 0 pulse(1.2 0 200p 20p 20p 480p 1n)"], tmp_path)
