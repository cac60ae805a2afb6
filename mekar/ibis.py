"""IBIS view of the receiver's pads, from ngspice sweeps of rx_term at three corners."""
import argparse
import math
import pathlib
import re
import sys

import numpy as np

from mekar import rawfile, spice

ROOT = spice.ROOT
SWEEPS = ROOT / "ibis" / "sweeps"
IBIS_FILE = ROOT / "ibis" / "mekar_rx.ibs"
COMMAND = "make ibis"

# IBIS columns: typ, min (slow, weak), max (fast, strong)
COLUMNS = {"typ": "typical", "min": "slow", "max": "fast"}
CORNERS = tuple(COLUMNS.values())

BAND_HZ = (100e6, 1e9)
POINTS_PER_DECADE = 20
PAD_LOW_V, PAD_HIGH_V, PAD_STEP_V = -1.2, 2.4, 0.05
PROBE_A = 20e-6
BUFFER_LOAD_F = 60e-15

# The slicer's timing budget is for a 20 mV input, and 10 mV of offset may
# stay after trim. The pads reach the summing node at -1.7 dB at slow, so
# 30 mV there is 37 mV at the pads, rounded up.
VDIFF_V = 0.040

# Currents below 1 pA are leakage at the edge of the solver's accuracy, so
# they are written as 0.
CURRENT_FLOOR_A = 1e-12

MODEL = "mekar_rx"
SUBMODEL = "mekar_rx_odt"
EXECUTABLE = "Linux_gcc_64 mekar_rx_ami.so mekar_rx.ami"

SECTIONS = {
    "termination": ["vdd_v", "vcm_v", "ct_v", "leg_ohm"],
    "ccomp": ["freq_hz", "re_y_s", "im_y_s", "c_f"],
    "gnd_sweep": ["pad_v", "i_pad_a", "i_vss_a", "i_vdd_a"],
    "power_sweep": ["pad_v", "i_pad_a", "i_vss_a", "i_vdd_a"],
}


class IbisError(RuntimeError):
    pass


# numeric steps

def capacitance(freq, admittance, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Mean of Im(Y)/w over [low, high]; a conductance in Y drops out."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise IbisError(f"fewer than two points between {low:g} and {high:g} Hz")
    per_point = admittance[inside].imag / (2 * math.pi * freq[inside])
    if np.any(per_point <= 0):
        raise IbisError("the pad admittance is not capacitive over the band")
    return float(per_point.mean())


def thevenin(leg, vcm, vdd):
    """[Rgnd] and [Rpower] whose parallel is the leg and whose divider gives vcm."""
    if leg <= 0:
        raise IbisError(f"leg resistance {leg} ohm is not positive")
    if not 0 < vcm < vdd:
        raise IbisError(f"vcm {vcm} V lies outside 0 to {vdd} V")
    return leg * vdd / (vdd - vcm), leg * vdd / vcm


def spread(values):
    """IBIS C_comp columns: typ from the typical corner, min and max the extremes, with their corners."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise IbisError(f"no value at {missing}")
    low = min(CORNERS, key=lambda corner: values[corner])
    high = max(CORNERS, key=lambda corner: values[corner])
    return {"typ": (values["typical"], "typical"), "min": (values[low], low), "max": (values[high], high)}


def clamp_split(pad, vss, vdd, label):
    """Currents into the pad that leave by vss and by vdd; their sum must be the pad's."""
    pad, vss, vdd = (np.asarray(x, dtype=float) for x in (pad, vss, vdd))
    error = np.abs(pad - (vss + vdd))
    allowed = 1e-9 + 1e-3 * np.abs(pad)
    if np.any(error > allowed):
        worst = int(np.argmax(error - allowed))
        raise IbisError(f"{label}: the pad current {pad[worst]:.4g} A at point {worst} is not the sum of the "
                        f"vss and vdd parts ({vss[worst]:.4g} + {vdd[worst]:.4g} A); a path is missing")
    return vss, vdd


# netlists

def pad_cell(text):
    """rx_term without its termination and centre tap, as subcircuit rx_pad."""
    match = re.search(r"^\.subckt\s+rx_term\s+([^\n]*)\n(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise IbisError("spice/rx_term.sp holds no .subckt rx_term")
    ports = match.group(1).split()
    if ports != ["pad_p", "pad_n", "vcm", "vdd", "vss"]:
        raise IbisError(f"rx_term ports are {ports}, not pad_p pad_n vcm vdd vss")
    kept, dropped = [], []
    for line in match.group(2).splitlines():
        body = line.split(";")[0].split("$")[0].strip()
        if not body or body.startswith("*"):
            continue
        nodes = body.split()[1:]
        (dropped if "ct" in nodes or "vcm" in nodes else kept).append(body)
    if len(dropped) < 2 or not kept:
        raise IbisError(f"rx_term has no termination to remove (dropped {dropped})")
    return "\n".join([".subckt rx_pad pad_p pad_n vdd vss", *kept, ".ends rx_pad"]) + "\n"


def deck(corner, vdd):
    power_low, power_high = vdd - PAD_HIGH_V, vdd - PAD_LOW_V
    sweep = f"{PAD_STEP_V:g}"
    probes = " ".join(f"i(v{name}_{rail})" for name in ("b", "bq", "c", "cq") for rail in ("vss", "vdd"))
    probes += " i(vb_cal) i(vc_cal)"
    lines = [
        f"MEKAR IBIS sweeps of rx_term at {corner}",
        ".include header.spice",
        ".include cells.spice",
        ".include pad.spice",

        "* receiver as in rx_input, driven differentially through 1 uF",
        "va_vdd a_vdd 0 {vdd}",
        "va_cal a_cal 0 0",
        "xa_term a_pad_p a_pad_n a_vcm a_vdd 0 rx_term",
        "xa_bias a_vcm a_nbias a_pbias a_vdd 0 bias",
        "xa_buf a_pad_p a_pad_n a_buf_p a_buf_n a_cal a_vcm a_nbias a_vdd 0 ffe_buf",
        f"ca_bp a_buf_p 0 {BUFFER_LOAD_F:g}",
        f"ca_bn a_buf_n 0 {BUFFER_LOAD_F:g}",
        "va_sp a_sp 0 dc 0 ac 0.5",
        "va_sn a_sn 0 dc 0 ac 0.5 180",
        "ca_p a_sp a_cp 1u",
        "ca_n a_sn a_cn 1u",
        "va_ip a_cp a_pad_p 0",
        "va_in a_cn a_pad_n 0",
        "ia_probe a_pad_n a_pad_p dc 0",

        "* pad and ESD without the termination, buffer tails off",
        "* The bias block that holds vcm has supplies of its own. A twin with its",
        "* pad open gives the quiescent and leakage currents, so that only the",
        "* pad's own current is split between vss and vdd.",
        "vb_pad b_pad 0 dc 0",
        *sweep_circuit("b", "b_pad"),
        *sweep_circuit("c", "c_pad"),
        ".control",
        "set filetype=binary",
        "op",
        "echo \"vcm_v = $&v(a_vcm)\"",
        "echo \"ct_v = $&v(xa_term.ct)\"",
        "echo \"pad_v = $&v(a_pad_p)\"",
        f"dc ia_probe 0 {PROBE_A:g} {PROBE_A:g}",
        "let vdiff = v(a_pad_p) - v(a_pad_n)",
        f"let term = (vdiff[1] - vdiff[0]) / {PROBE_A:g}",
        "echo \"term_ohm = $&term\"",
        f"ac dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
        "write ccomp.raw v(a_pad_p) i(va_ip)",
        f"dc vb_pad {PAD_LOW_V:g} {PAD_HIGH_V:g} {sweep}",
        f"write gnd_sweep.raw v(b_pad) i(vb_pad) {probes}",
        f"dc vb_pad {power_low:.6g} {power_high:.6g} {sweep}",
        f"write power_sweep.raw v(b_pad) i(vb_pad) {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_circuit(name, pad):
    """Pad, buffer input and the vcm bias, each block on supplies of its own."""
    return [f"v{name}_vdd {name}_vdd 0 {{vdd}}",
            f"v{name}_vss {name}_vss 0 0",
            f"v{name}_cal {name}_cal 0 0",
            f"x{name}_pad {pad} {name}_padn {name}_vdd {name}_vss rx_pad",
            f"x{name}_buf {pad} {name}_padn {name}_out_p {name}_out_n {name}_cal {name}_vcm {name}_vss "
            f"{name}_vdd {name}_vss ffe_buf",
            f"v{name}_padn {name}_padn {name}_vcm 0",
            f"v{name}q_vdd {name}q_vdd 0 {{vdd}}",
            f"v{name}q_vss {name}q_vss 0 0",
            f"x{name}q_bias {name}_vcm {name}q_nbias {name}q_pbias {name}q_vdd {name}q_vss bias"]


def pad_admittance(ac):
    """Frequency and Y of pad_p, current into the pad over its voltage."""
    return np.real(ac.scale), ac["i(va_ip)"] / ac["v(a_pad_p)"]


def pad_currents(dc, label):
    """Pad voltage and current, and the parts of the current that leave by vss and by vdd.

    Each rail's current is that of the swept circuit less its open-pad twin's.
    """
    pad = -dc["i(vb_pad)"]
    vss, into_vdd = (dc[f"i(vb_{rail})"] + dc[f"i(vbq_{rail})"] - dc[f"i(vc_{rail})"] - dc[f"i(vcq_{rail})"]
                     for rail in ("vss", "vdd"))

    # gate leakage into cal, which the logic holds low, so it returns by vss
    vss = vss + dc["i(vb_cal)"] - dc["i(vc_cal)"]
    clamp_split(pad, vss, into_vdd, label)
    return dc["v(b_pad)"], pad, vss, into_vdd


# sweeps

def run_corner(corner, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = spice.corner(corner)
    vdd = float(settings["vdd"])
    (folder / "header.spice").write_text(spice.header(corner))
    (folder / "cells.spice").write_text(spice.netlist(["rx_term", "bias", "ffe_buf"]))
    (folder / "pad.spice").write_text(pad_cell((ROOT / "spice" / "rx_term.sp").read_text()))
    spice.spiceinit(folder)
    return measure(folder, corner, vdd)


def measure(folder, corner, vdd):
    """Run the deck on the cells, header and pad cell in the folder, and read its tables."""
    folder = pathlib.Path(folder)
    log = spice.run(deck(corner, vdd), folder, name="ibis", minutes=10)
    found = spice.figures(log)
    missing = [key for key in ("vcm_v", "ct_v", "term_ohm") if key not in found]
    if missing:
        raise IbisError(f"{corner}: the ngspice log lacks {missing}")

    freq, admittance = pad_admittance(rawfile.read_raw(folder / "ccomp.raw"))
    tables = {
        "termination": [[vdd, found["vcm_v"], found["ct_v"], found["term_ohm"] / 2]],
        "ccomp": [[f, y.real, y.imag, y.imag / (2 * math.pi * f)] for f, y in zip(freq, admittance)],
    }
    for name in ("gnd_sweep", "power_sweep"):
        columns = pad_currents(rawfile.read_raw(folder / f"{name}.raw"), f"{corner} {name}")
        tables[name] = [list(row) for row in zip(*columns)]
    return tables


def format_table(corner, tables):
    settings = spice.corner(corner)
    lines = [f"# rx_term sweeps at {corner}: {settings['process']}, {settings['vdd']} V, {settings['temp']} C, "
             f"{settings['res']} resistors, {settings['cap']} capacitors",
             "# generated by python3 -m mekar.ibis sweep (make ibis); do not edit"]
    for name, columns in SECTIONS.items():
        lines += ["", f"[{name}]", " ".join(columns)]
        lines += [" ".join(f"{value:.6g}" for value in row) for row in tables[name]]
    return "\n".join(lines) + "\n"


def read_table(path):
    """One corner's sweep file; any garbled, short or missing part fails with the file and line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise IbisError(f"missing sweep table {path}; run make ibis")
    tables, section, columns = {}, None, None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        heading = re.fullmatch(r"\[(\w+)\]", line)
        if heading:
            section = heading.group(1)
            if section not in SECTIONS:
                raise IbisError(f"{where}: unknown section [{section}]")
            if section in tables:
                raise IbisError(f"{where}: section [{section}] appears twice")
            tables[section], columns = [], None
            continue
        if section is None:
            raise IbisError(f"{where}: data before any section")
        if columns is None:
            columns = line.split()
            if columns != SECTIONS[section]:
                raise IbisError(f"{where}: [{section}] columns are {columns}, expected {SECTIONS[section]}")
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise IbisError(f"{where}: {len(fields)} values where [{section}] has {len(columns)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise IbisError(f"{where}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise IbisError(f"{where}: a value is not finite in {line!r}")
        tables[section].append(row)
    for name in SECTIONS:
        if name not in tables:
            raise IbisError(f"{path}: no [{name}] section")
        if not tables[name]:
            raise IbisError(f"{path}: [{name}] has no rows")
    if len(tables["termination"]) != 1:
        raise IbisError(f"{path}: [termination] must have one row")
    sweeps = {name: np.array(rows) for name, rows in tables.items()}
    if np.any(np.diff(sweeps["gnd_sweep"][:, 0]) <= 0) or np.any(np.diff(sweeps["power_sweep"][:, 0]) <= 0):
        raise IbisError(f"{path}: a DC sweep's pad voltages do not rise")
    return sweeps


def read_sweeps(folder):
    return {corner: read_table(pathlib.Path(folder) / f"{corner}.txt") for corner in CORNERS}


# figures

def figures(sweeps):
    """Per corner: vdd, vcm, leg, Rgnd, Rpower and C_comp, from the sweep tables."""
    found = {}
    for corner in CORNERS:
        table = sweeps[corner]
        vdd, vcm, _, leg = table["termination"][0]
        ccomp = table["ccomp"]
        rgnd, rpower = thevenin(leg, vcm, vdd)
        found[corner] = {"vdd": vdd, "vcm": vcm, "leg": leg, "rgnd": rgnd, "rpower": rpower,
                         "ccomp": capacitance(ccomp[:, 0], ccomp[:, 1] + 1j * ccomp[:, 2])}
    return found


def clamp_rows(sweeps, found):
    """[GND Clamp] and [POWER Clamp] rows; the POWER Clamp's voltage is vdd minus the pad's."""
    gnd = [sweeps[corner]["gnd_sweep"] for corner in CORNERS]
    power = [sweeps[corner]["power_sweep"] for corner in CORNERS]
    for tables, name in ((gnd, "gnd_sweep"), (power, "power_sweep")):
        if len({len(table) for table in tables}) != 1:
            raise IbisError(f"the corners' {name} tables differ in length")
    gnd_voltages = gnd[0][:, 0]
    for table, corner in zip(gnd, CORNERS):
        if not np.allclose(table[:, 0], gnd_voltages, atol=1e-6):
            raise IbisError(f"the {corner} gnd_sweep voltages differ from typical's")
    power_voltages = [found[corner]["vdd"] - table[:, 0] for table, corner in zip(power, CORNERS)]
    for voltages, corner in zip(power_voltages, CORNERS):
        if not np.allclose(voltages, power_voltages[0], atol=1e-6):
            raise IbisError(f"the {corner} power_sweep does not sit on typical's vdd-relative voltages")
    gnd_rows = [(v, [table[row, 2] for table in gnd]) for row, v in enumerate(gnd_voltages)]
    power_rows = [(v, [table[row, 3] for table in power]) for row, v in enumerate(power_voltages[0])]
    return gnd_rows, sorted(power_rows, key=lambda row: row[0])


# IBIS text

def number(value, digits=4):
    return f"{value:.{digits}g}"


def current(value):
    return "0" if abs(value) < CURRENT_FLOOR_A else f"{value:.4e}"


def table_lines(rows):
    lines = ["| voltage      I(typ)       I(min)       I(max)"]
    for voltage, currents in rows:
        lines.append(f"{voltage:8.3f}  " + "  ".join(f"{current(value):>11}" for value in currents))
    return lines


def write_ibis(sweeps):
    found = figures(sweeps)
    ccomp = spread({corner: found[corner]["ccomp"] for corner in CORNERS})
    typ, slow, fast = (found[corner] for corner in CORNERS)
    gnd_rows, power_rows = clamp_rows(sweeps, found)
    vinl = [found[corner]["vcm"] - VDIFF_V / 2 for corner in CORNERS]
    vinh = [found[corner]["vcm"] + VDIFF_V / 2 for corner in CORNERS]

    def columns(key, scale=1.0, digits=4):
        return "  ".join(number(found[corner][key] * scale, digits) for corner in CORNERS)

    lines = [
        f"| Generated by {COMMAND} (python3 -m mekar.ibis sweep, then write)",
        "| from ngspice sweeps of rx_term with the FFE input attached; do not",
        "| edit. The sweeps are kept in ibis/sweeps, one file per corner.",
        "|",
        "[IBIS Ver]      7.0",
        "[File Name]     mekar_rx.ibs",
        "[File Rev]      1.0",
        "[Source]        ngspice sweeps of the schematic of rx_term (pads, ESD,",
        "                100 ohm termination) with ffe_buf, IHP SG13G2 models.",
        "[Notes]         Die only: the pads, their ESD clamps and the on-die",
        "                termination. The package is the customer's, so its",
        "                R, L and C are zero here.",
        "                Columns: typ is the typical corner (tt, 1.2 V, 27 C),",
        "                min the slow corner (ss, 1.14 V, 105 C, wcs passives),",
        "                max the fast corner (ff, 1.26 V, -20 C, bcs passives).",
        "",
        "[Component]     MEKAR_RX",
        "[Manufacturer]  MEKAR",
        "[Package]",
        "| variable  typ  min  max",
        "R_pkg       0    0    0",
        "L_pkg       0    0    0",
        "C_pkg       0    0    0",
        "",
        "[Pin]  signal_name  model_name",
        f"1      pad_p        {MODEL}",
        f"2      pad_n        {MODEL}",
        "",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"1           2        {number(VDIFF_V * 1e3)}mV   0ns         NA          NA",
        "",
        f"[Model]  {MODEL}",
        "Model_type  Input",
        f"Vinl = {number(vinl[0], 3)}",
        f"Vinh = {number(vinh[0], 3)}",
        "| C_comp: typ from the typical corner; min and max are the smallest and",
        f"| largest of the three corners ({ccomp['min'][1]} and {ccomp['max'][1]}), from Im(Y)/w of one",
        f"| pad, both pads driven differentially, {number(BAND_HZ[0] / 1e6)} MHz to {number(BAND_HZ[1] / 1e9)} GHz.",
        "| variable  typ        min        max",
        "C_comp      " + "  ".join(f"{number(ccomp[key][0] * 1e12)}pF" for key in ("typ", "min", "max")),
        "",
        "[Model Spec]",
        "| subparameter  typ    min    max",
        "Vinl          " + "  ".join(number(value, 3) for value in vinl),
        "Vinh          " + "  ".join(number(value, 3) for value in vinh),
        "",
        "|                     typ    min    max",
        f"[Temperature Range]  {number(spice.corner('typical')['temp'])}  {number(spice.corner('slow')['temp'])}"
        f"  {number(spice.corner('fast')['temp'])}",
        f"[Voltage Range]      {columns('vdd', digits=3)}",
        "",
        "| The on-die termination is in submodel mekar_rx_odt: each leg's",
        "| Thevenin equivalent to vcm as a resistor to ground and one to vdd.",
        "[Add Submodel]",
        "| submodel_name  mode",
        f"{SUBMODEL}   Non-Driving",
        "",
        "| Pad and ESD with the termination disconnected; current into the pad",
        "| that leaves by vss.",
        "[GND Clamp]",
        *table_lines(gnd_rows),
        "",
        "| The same sweep, the current that leaves by vdd; voltage is vdd - Vpad.",
        "[POWER Clamp]",
        *table_lines(power_rows),
        "",
        "[Algorithmic Model]",
        f"Executable {EXECUTABLE}",
        "[End Algorithmic Model]",
        "",
        f"[Submodel]  {SUBMODEL}",
        "Submodel_type  Dynamic_clamp",
        "| Each leg, pad to the centre tap, from an operating point with the",
        "| bias block and a 20 uA differential probe:",
        f"|   leg (ohm)   {columns('leg')}",
        f"|   vcm (V)     {columns('vcm')}",
        f"|   Rgnd (ohm)  {columns('rgnd')}",
        f"|   Rpower (ohm) {columns('rpower')}",
        "| Rgnd parallel Rpower is the leg, and vdd Rgnd / (Rgnd + Rpower) is",
        "| vcm. They are written as linear clamp tables, because [Rgnd] and",
        "| [Rpower] are for Model_type Terminator only.",
        "[GND Clamp]",
        *table_lines(linear_rows(found, "rgnd")),
        "",
        "[POWER Clamp]",
        *table_lines(linear_rows(found, "rpower")),
        "",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def linear_rows(found, key):
    """A resistor to its rail over the clamp tables' span, current into the pad.

    The POWER Clamp's voltage is vdd - Vpad, so its current is -V / R.
    """
    sign = -1 if key == "rpower" else 1
    return [(voltage, [sign * voltage / found[corner][key] for corner in CORNERS])
            for voltage in (PAD_LOW_V, 0.0, PAD_HIGH_V)]


# command

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="step", required=True)
    sweep = commands.add_parser("sweep", help="ngspice sweeps at the three corners into sweep tables")
    sweep.add_argument("--out", default=str(SWEEPS))
    sweep.add_argument("--folder", default=str(ROOT / "build" / "ibis" / "runs"))
    sweep.add_argument("--corner", choices=CORNERS, action="append")
    write = commands.add_parser("write", help="the IBIS file from the sweep tables")
    write.add_argument("--sweeps", default=str(SWEEPS))
    write.add_argument("--out", default=str(IBIS_FILE))
    args = parser.parse_args(argv)

    if args.step == "sweep":
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in args.corner or CORNERS:
            tables = run_corner(corner, pathlib.Path(args.folder) / corner)
            (out / f"{corner}.txt").write_text(format_table(corner, tables))
            print(f"{corner}: {out / f'{corner}.txt'}")
        return 0

    sweeps = read_sweeps(args.sweeps)
    text = write_ibis(sweeps)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    found = figures(sweeps)
    for corner in CORNERS:
        values = found[corner]
        print(f"{corner}: C_comp {values['ccomp'] * 1e15:.1f} fF, vcm {values['vcm']:.4f} V, "
              f"leg {values['leg']:.2f} ohm, Rgnd {values['rgnd']:.2f} ohm, Rpower {values['rpower']:.2f} ohm")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (IbisError, spice.SpiceError, rawfile.RawFileError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        sys.exit(1)
