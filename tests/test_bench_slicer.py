import pytest

from mekar import spice

BENCH = spice.ROOT / "benches" / "slicer.sp"
TIMING = spice.ROOT / "benches" / "slicer_timing.sp"

# ideal switch for the stand-ins' sample-and-hold nodes
SWITCH = ".model hold sw vt=0.6 vh=0.01 ron=1 roff=1e12"


def without_cells(path):
    """The deck with the slicer, the clock buffer and every kit device taken out."""
    text = path.read_text()
    if ".control" not in text:
        raise AssertionError(f"{path} has no .control block")
    kept, inside = [], False
    for line in text.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside and not word.startswith((".include", "xdut", "xclk", "xl", "xs", "xmt", "xmp", "xmn")) \
                and word not in (".end",):
            kept.append(line)
        if word == ".ends":
            inside = False
    return "\n".join(kept)


def threshold_slicer(offset, slope_up, slope_down, hysteresis=0.0):
    """A comparator whose threshold is offset + slope * code, moved by half the hysteresis
    towards the first evaluation's decision, which is held from 0.5 ns."""
    code = " + ".join(f"{2 ** bit}*v(t{bit})/1.2" for bit in range(7)) + " - 128*v(t7)/1.2"
    return "\n".join([
        SWITCH,
        f"bcode code 0 v = {code}",
        f"bthr thr 0 v = {offset} + {slope_up}*max(v(code), 0) + {slope_down}*min(v(code), 0)",
        "bfirst first 0 v = u(v(in_p) - v(in_n) - v(thr))",
        "vhold hc 0 pulse(1.2 0 0.5n 1p 1p 10n 20n)",
        "shold first held hc 0 hold",
        "cheld held 0 1p",
        f"bq q 0 v = 1.2*u(v(in_p) - v(in_n) - v(thr) - {hysteresis / 2}*(2*v(held) - 1))",
        "rqb qb 0 1k",
    ])


def offset_run(standin, folder):
    deck = "slicer bench measurement on a known comparator\n.param vdd=1.2\n" + without_cells(BENCH) + "\n" + standin + "\n.end\n"
    return spice.figures(spice.run(deck, folder))


def best_code(offset, slope_up, slope_down):
    def threshold(code):
        return offset + (slope_up if code > 0 else slope_down) * code
    return min(range(-128, 128), key=lambda code: abs(threshold(code))), threshold


@pytest.mark.parametrize("offset, up, down", [(7.3e-3, 2.0e-3, 1.5e-3), (-5.1e-3, 1.5e-3, 2.0e-3)])
def test_known_threshold_line(offset, up, down, tmp_path):
    found = offset_run(threshold_slicer(offset, up, down), tmp_path)
    code, threshold = best_code(offset, up, down)
    assert found["trim_code"] == code
    assert found["offset_mv"] == pytest.approx(abs(threshold(code)) * 1e3, abs=0.05)
    assert found["raw_offset_mv"] == pytest.approx(offset * 1e3, abs=0.15)
    assert found["trim_range_mv"] == pytest.approx(min(127 * up, 128 * down) * 1e3, abs=0.3)
    assert found["lsb_mv"] == pytest.approx((127 * up + 128 * down) / 255 * 1e3, abs=0.01)
    assert found["hysteresis_mv"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("hysteresis", [3e-3, -3e-3])
def test_hysteresis_is_averaged_out(hysteresis, tmp_path):
    found = offset_run(threshold_slicer(6.6e-3, 2e-3, 2e-3, hysteresis), tmp_path)
    assert found["trim_code"] == -3
    assert found["offset_mv"] == pytest.approx(0.6, abs=0.05)
    assert found["hysteresis_mv"] == pytest.approx(hysteresis * 1e3, abs=0.1)


def test_reversed_dac_fails_its_rows(tmp_path):
    found = offset_run(threshold_slicer(4e-3, -2e-3, -2e-3), tmp_path)
    assert found["trim_range_mv"] < 0
    assert found["offset_mv"] > 10


def test_threshold_beyond_the_input_range_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="outside the input range"):
        offset_run(threshold_slicer(0.6, 2e-3, 2e-3), tmp_path)


def sampling_slicer(aperture, first, second, both=True, current=150e-6):
    """Samples the input at the clock's 50 % point plus the aperture and holds the decision through
    the low phase. q follows two copies of the decision delayed by first and second: with both, it
    rises after the later and falls after the earlier, otherwise the other way round."""
    join = "*" if both else "+"
    return "\n".join([
        SWITCH,
        "vclk clk 0 pulse(0 1.2 0.4n 20p 20p 480p 1n)",
        # the sampling clock turns within 1 ps of the clock's 50 % point (0.41 ns) plus the aperture
        f"vsample clkd 0 pulse(0 1.2 {0.41e-9 + aperture - 0.5e-12:.6e} 1p 1p 499p 1n)",
        "bin vin 0 v = v(in_p) - v(in_n)",
        "bopen open 0 v = 1.2 - v(clkd)",
        "strack vin sample open 0 hold",
        "csample sample 0 0.1p",
        "bdec dec 0 v = 0.6 + 0.6*tanh(v(sample)/1e-4)",
        "skeep dec kept clkd 0 hold",
        "ckept kept 0 0.1p",
        "bkept keptcopy 0 v = v(kept)",
        f"tfirst keptcopy 0 late1 0 z0=50 td={first}",
        "rfirst late1 0 50",
        f"tsecond keptcopy 0 late2 0 z0=50 td={second}",
        "rsecond late2 0 50",
        "bhigh1 high1 0 v = 0.5 + 0.5*tanh((v(late1) - 0.6)/0.01)",
        "bhigh2 high2 0 v = 0.5 + 0.5*tanh((v(late2) - 0.6)/0.01)",
        f"bq q 0 v = 1.2*(v(high1) {join} v(high2)){'' if both else ' - 1.2*v(high1)*v(high2)'}",
        "rqb qb 0 1k",
        f"rsupply vdds 0 {1.2 / current}",
        # a kick of 10 uA on in_p from 80 ps to 180 ps after each clock edge
        "ikick in_p 0 pulse(0 10u 0.49n 1p 1p 99p 1n)",
    ])


def timing_run(standin, folder):
    deck = "slicer timing measurement on a known sampler\n.param vdd=1.2\n" + without_cells(TIMING) + "\n" + standin + "\n.end\n"
    return spice.figures(spice.run(deck, folder))


@pytest.mark.parametrize("aperture", [35e-12, 60e-12])
def test_known_sampling_instant(aperture, tmp_path):
    found = timing_run(sampling_slicer(aperture, 100e-12, 180e-12), tmp_path)
    assert found["aperture_ps"] == pytest.approx(aperture * 1e12, abs=1.0)
    assert found["current_ua"] == pytest.approx(150, rel=1e-3)


@pytest.mark.parametrize("both, rise, fall", [(True, 180, 100), (False, 100, 180)])
def test_resolve_takes_the_slower_edge(both, rise, fall, tmp_path):
    found = timing_run(sampling_slicer(40e-12, 100e-12, 180e-12, both), tmp_path)
    assert found["resolve_rise_ps"] == pytest.approx(40 + rise, abs=2)
    assert found["resolve_fall_ps"] == pytest.approx(40 + fall, abs=2)
    assert found["resolve_ps"] == pytest.approx(220, abs=2)


def test_kickback_of_a_known_pulse(tmp_path):
    found = timing_run(sampling_slicer(40e-12, 100e-12, 180e-12), tmp_path)
    # 10 uA into 200 ohm, settling with 200 ohm and 80 fF below 0.1 mV from a 2 mV step
    assert found["kickback_mv"] == pytest.approx(2.0, abs=0.05)
    assert found["kickback_cm_mv"] == pytest.approx(1.0, abs=0.03)
    settle = 80 + 100 + 16 * 2.9957
    assert found["kickback_settle_ps"] == pytest.approx(settle, abs=3)


def test_stuck_output_fails(tmp_path):
    standin = sampling_slicer(40e-12, 100e-12, 180e-12).replace("bq q 0 v = 1.2*(v(high1) * v(high2))", "bq q 0 v = 0")
    with pytest.raises(spice.SpiceError, match="no sampling instant"):
        timing_run(standin, tmp_path)
