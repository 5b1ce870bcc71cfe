"""The chain model's command bench (signoff bench `model`): block simulations at the run's
corner, then the real-number model of the chain (model/kowgain_chain.sv) in Icarus.

signoff runs `python3 -m kowgain.model` once per corner from the project's root, with
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the
corner's .lib lines, options, .temp and .params) and SIGNOFF_NETLIST (every leaf cell, the gain
stage from its extraction). Every deck is written into the run folder, includes the header and
the netlist, and is built from the project's own parents (cells/column.spice,
cells/kowgain_one.spice) and bench includes (benches/*.inc, benches/noise.sp); a leaf cell's own
file is never included (the netlist holds it). Decks:

  model_gs.sp     the gain stage in its column (bias, divider, column with sfbuf, cds, cmpin and
                  comparator as its loads), the column line driven by the pixel (reset under
                  each auto-zero, then photodiode current pulses): at gain 5 and gain 1, after
                  an auto-zero at trim code 16 (the code the model is evaluated at), a staircase
                  of column steps (for the polynomial); at gain 5 also codes 0, 31, 1, 2, 4 and
                  8, one full-scale step each (each bit's weight, code 31 as a check); the
                  output start level after auto-zero; OUT's waveform at gain 5 up to the
                  signal's start (for model_rest). Gain 1's trim codes feed no figure and run
                  outside CI: `make model-trim` (python3 -m kowgain.model trim), recorded in
                  doc/model_trim.md.
  model_rest.sp   the rest of the chain (sfbuf, cds with CC and CS, the bus with the previous
                  column and the 14 idle ones, the bus amplifier, its wire loads and VOUT's
                  next stage) with the readout row's phases (benches/row.inc); the sfbuf input
                  driven through 100 ohm by model_gs's OUT up to 3.0 us (the auto-zero's release
                  and OUT's settling when the clamp opens, as in the chain), then stepped like
                  the chain's signal: each block's transfer at the chain's sampling instants.
  model_noise.sp  benches/noise.sp itself (its leaf include dropped): the noise terms, by
                  kowgain.measure's read_noise_raw, device_noise and noise_estimate.
  model_row.sp    one readout row of the whole chain at gain 5 (benches/row.inc and
                  benches/pixel_on_col.inc, as the chain bench's function row): dVOUT / dCOL.

Then the fits' parameters go into model_params.svh (generated), the model runs in Icarus
(tb/kowgain_chain_tb.sv), and the figures are printed as `name = number`: dr_g1_db,
gain_agree_pct, and the rest (dr_g5_db, gains, noise terms in uV, residuals). Curves for the
datasheet: model_transfer.csv, model_dr.csv, model_noise.csv (written by the model bench).
Any failed simulation, parse or fit exits non-zero, and no figure is printed.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kowgain import measure

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("pixel3t", "colload", "bias", "calmux", "gainstage", "sfbuf", "cds", "ctia",
          "divider", "cmpin", "comparator", "lsup", "lsdown", "phasemux")
NGSPICE_TIMEOUT_S = 1800   # a hung simulation is a failure, never a figure


class ModelError(Exception):
    """A simulation, parse or fit that can't give a figure."""


# ---- decks ----------------------------------------------------------------------------------

INCLUDE_RE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)


def expand(path: Path, root: Path = ROOT, depth: int = 0) -> list:
    """The lines of a project deck or include, its project includes inlined.

    `.include cells/<leaf>.spice` is dropped (the netlist holds every leaf cell); other project
    files (parents, benches/*.inc) are inlined, so the deck stands alone in the run folder."""
    if depth > 8:
        raise ModelError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    out = []
    for line in path.read_text().splitlines():
        m = INCLUDE_RE.match(line)
        if not m:
            out.append(line)
            continue
        name = m.group(1)
        target = (root / name) if not name.startswith("/") else Path(name)
        if target.parent == root / "cells" and target.stem in LEAVES:
            out.append(f"* (leaf {name} comes with the netlist)")
            continue
        out.append(f"* ---- {name} ----")
        out.extend(expand(target, root, depth + 1))
        out.append(f"* ---- end of {name} ----")
    return out


def deck_body(lines: list) -> list:
    """A deck's lines without its title line and its .end (for embedding)."""
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise ModelError("deck does not end in .end")
    return body[:-1]


def control_block(lines: list) -> tuple:
    """Split a deck's lines into (circuit lines, .control lines)."""
    low = [l.strip().lower() for l in lines]
    try:
        a = low.index(".control")
        b = low.index(".endc")
    except ValueError:
        raise ModelError("deck has no .control block") from None
    return lines[:a] + lines[b + 1:], lines[a + 1:b]


def header_lines(env: dict, title: str) -> list:
    return [f"* {title} (generated by kowgain.model for corner {env['corner']})",
            f".include {env['header']}",
            f".include {env['netlist']}"]


def write_spiceinit(run: Path) -> None:
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                   "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError("no OSDI files under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    text = ["* generated by kowgain.model: the kit's compiled devices", "set num_threads=1",
            "set ng_nomodcheck"]
    text += [f"osdi {p}" for p in osdi]
    (run / ".spiceinit").write_text("\n".join(text) + "\n")


FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
# fatal lines of an ngspice log. Not fatal: "singular matrix" warnings followed by gmin stepping
# that completes (the divider's string floats while it is off: the noise bench's own runs at
# ff_hot print them and find the operating point) and "gmin stepping failed" (ngspice then
# tries source stepping, whose failure is fatal here, as is an operating point left to a
# transient, known-traps)
BAD_RE = re.compile(r"\berror\b|(?<!gmin stepping )failed|too small|aborted|not found|no such"
                    r"|transient op", re.IGNORECASE)


def parse_figures(text: str, where: str, prefix: str = "") -> dict:
    """Lines `name = number` whose name starts with prefix; a name twice or a value that is not
    finite is an error."""
    figs = {}
    for line in text.splitlines():
        m = FIG_RE.match(line)
        if not m or not m.group(1).startswith(prefix):
            continue
        name, value = m.group(1), float(m.group(2))
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} = {value}")
        if name in figs:
            raise ModelError(f"{where}: {name} printed twice")
        figs[name] = value
    return figs


def head_commit() -> str:
    """The project's short HEAD commit, for the records ('unknown' without git)."""
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    except FileNotFoundError:
        return "unknown"


def run_ngspice(run: Path, name: str, lines: list, expect: list, prefix: str = "") -> dict:
    """Write run/name.sp, run `ngspice -b` in run, and return its `name = number` lines whose
    name starts with prefix (the deck's own echo lines; meas prints its results too).

    A non-zero exit, an error line in the log, or an expected figure missing is an error."""
    deck = run / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = run / f"{name}.log"
    try:
        res = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True,
                             text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice timed out") from None
    except FileNotFoundError:
        raise ModelError("ngspice not found") from None
    log.write_text(res.stdout + "\n---- stderr ----\n" + res.stderr)
    if res.returncode != 0:
        raise ModelError(f"{name}: ngspice exit {res.returncode} (see {log})")
    for line in (res.stdout + res.stderr).splitlines():
        # the kit's OSDI models warn about their vmax; those lines are not errors
        if BAD_RE.search(line) and "vmax" not in line:
            raise ModelError(f"{name}: {line.strip()} (see {log})")
    figs = parse_figures(res.stdout, name, prefix)
    missing = [e for e in expect if e not in figs]
    if missing:
        raise ModelError(f"{name}: no {', '.join(missing[:5])} in the output (see {log})")
    return figs


# ---- deck A: the gain stage in its column ---------------------------------------------------

TR = 5e-9            # phase and step edges
T_RAMP = 0.5e-6      # supplies ramp (as benches/row.inc)
T_AZ_FIRST = 2.2e-6  # the first auto-zero ends as in the readout row
T_AZ = 1.0e-6        # later auto-zeros
T_WAIT = 0.8e-6      # auto-zero release to the first step (the row's 2.2 to 3.0 us)
T_DWELL = 1.0e-6     # each column level held this long; read 10 ns before its end
T_READ = 10e-9
N_STAIR = 8          # staircase steps at code 16: 9 levels over the column swing
# trim codes of model_gs.sp, per gain. The bench's figures use code 16 alone: the model runs at
# P_CODE 16, where either trim of fit_gainstage gives exactly the measured 1/G16 (dr_g1_db,
# gain_agree_pct and every curve). The seven codes at both gains took 42 s of the bench's 196 s
# of CPU at tt (`signoff sim signoff/kowgain.toml model --corner tt`, commit 9040533). CI drops
# gain 1's six other codes, which come last (14 s). Gain 5's stay ahead of the gain-1 staircase:
# with code 16 alone at both gains (gain 1 then starting 23 us earlier, after one auto-zero
# instead of seven) the gain-1 start level moved 0.6 mV (tt) and 1.0 mV (ss_cold) and its gain
# 0.008 % (tt), beyond the readings' 10 uV resolution (doc/failures.md F61). The trim at gain 1
# (and again at gain 5) is `make model-trim`, outside CI.
CODES_TRIM = (16, 0, 31, 1, 2, 4, 8)   # code 16 first (the staircase), then each bit alone
GS_CODES_TRIM = {5: CODES_TRIM, 1: CODES_TRIM}
GS_CODES_CI = {5: CODES_TRIM, 1: (16,)}
# gain 5: Cin + X = 1600 u over Cf = 304 u + k u; gain 1: Cin = 960 u over Cf5 + X = 944 u + k u
# (cells/gainstage.spice, model/gainstage_model.sv's ideal A and B): with code 16 alone the trim
# is the capacitor ratio about the measured code 16, 1/G(k) = (1/G16) (F + k) / (F + 16)
TRIM_FIXED_U = {5: 304, 1: 944}
FULL_SCALE = {5: 0.16, 1: 0.8}   # column swing per gain (specification)


ISIG = {1: 12.3e-9, 5: 2.46e-9}   # the chain bench's photodiode currents for 1 us: full scale
T_FS = 1.0e-6                      # the signal's length (benches/row.inc, chain)
T_RST_LEAD = 0.2e-6                # the pixel's reset ends this long before AZ falls (row: 2.0, 2.2)


def gs_schedule(vdd: float, codes: dict = GS_CODES_TRIM) -> dict:
    """The deck's phases as PWL corner lists and its reading instants.

    The column is driven by the pixel (cells/pixel3t.spice, as benches/pixel_on_col.inc places
    it): reset under each auto-zero, then the photodiode current in pulses. At code 16 a
    staircase: N_STAIR pulses of the full-scale current, each T_FS / N_STAIR long at the start
    of a T_DWELL, then one more T_DWELL without current (the drift of OUT against the column);
    at codes 0 and 31 one full-scale pulse of T_FS, read T_FS after it (as the row's SAMPLE).
    Returns {'az', 'g5', 'rst' (V), 'bits' (VDDD fraction), 'ipd' (A): [(t, v)],
    'reads': [(name, t, g, code, x_nominal)], 't_end'}. codes: {gain: trim codes}, gain 5 and
    gain 1, each with code 16 first (the staircase), each code once."""
    if sorted(codes) != [1, 5] or any(not c or c[0] != 16 or len(set(c)) != len(c)
                                      for c in codes.values()):
        raise ModelError(f"gain stage deck: codes {codes} (per gain: code 16 first, each once)")
    az = [(0.0, 0.0), (T_RAMP, vdd)]
    g5 = [(0.0, 0.0), (T_RAMP, vdd)]
    rst = [(0.0, 0.0), (T_AZ_FIRST - T_RST_LEAD, 0.0), (T_AZ_FIRST - T_RST_LEAD + TR, vdd)]
    ipd = [(0.0, 0.0)]
    bits = {b: [(0.0, 0.0)] for b in range(5)}
    reads = []
    t = T_AZ_FIRST            # AZ falls here
    first = True
    seg = 0

    def pulse(t0, width, amp):
        ipd.extend([(t0, 0.0), (t0 + TR, amp), (t0 + width, amp), (t0 + width + TR, 0.0)])

    for g in (5, 1):
        for code in codes[g]:
            if not first:
                # AZ rises and the pixel resets, then mode and code change under AZ
                az += [(t, 0.0), (t + TR, vdd)]
                rst += [(t, vdd), (t + TR, 0.0)]
                tc = t + 20e-9
                gv = vdd if g == 5 else 0.0
                g5 += [(tc, g5[-1][1]), (tc + TR, gv)]
                for b in range(5):
                    v = 1.0 if (code >> b) & 1 else 0.0
                    bits[b] += [(tc, bits[b][-1][1]), (tc + TR, v)]
                t += T_AZ
                rst += [(t - T_RST_LEAD, 0.0), (t - T_RST_LEAD + TR, vdd)]
            else:
                for b in range(5):
                    v = 1.0 if (code >> b) & 1 else 0.0
                    bits[b] = [(0.0, 0.0), (T_RAMP, v)]
            # AZ falls at t
            az += [(t, vdd), (t + TR, 0.0)]
            first = False
            tl = t + T_WAIT
            reads.append((f"s{seg}_p0", tl - T_READ, g, code, 0.0))
            if code == 16:
                for k in range(1, N_STAIR + 1):
                    pulse(tl, T_FS / N_STAIR, ISIG[g])
                    tl += T_DWELL
                    reads.append((f"s{seg}_p{k}", tl - T_READ, g, code,
                                  FULL_SCALE[g] * k / N_STAIR))
                tl += T_DWELL
                reads.append((f"s{seg}_hold", tl - T_READ, g, code, FULL_SCALE[g]))
            else:
                pulse(tl, T_FS, ISIG[g])
                tl += 2 * T_FS
                reads.append((f"s{seg}_p1", tl - T_READ, g, code, FULL_SCALE[g]))
            t = tl
            seg += 1
    return {"az": az, "g5": g5, "rst": rst, "ipd": ipd, "bits": bits, "reads": reads,
            "t_end": t + 20e-9}


def pwl(points: list, scale: str = "") -> str:
    """ngspice PWL text; scale multiplies each value by a parameter expression."""
    clean = []
    for tp, vp in points:
        if clean and tp <= clean[-1][0]:
            tp = clean[-1][0] + 1e-12
        clean.append((tp, vp))
    if scale:
        return "pwl(" + " ".join(f"{tp:.6e} {{{vp:.6g}*{scale}}}" for tp, vp in clean) + ")"
    return "pwl(" + " ".join(f"{tp:.6e} {vp:.6g}" for tp, vp in clean) + ")"


def deck_gs(env: dict, codes: dict = GS_CODES_CI) -> tuple:
    """model_gs.sp: the gain stage in its column, after an auto-zero at each trim code of codes.
    Returns (lines, schedule)."""
    vdd = env["vdd"]
    sch = gs_schedule(vdd, codes)
    L = header_lines(env, "model_gs: the gain stage in its column, for the chain model")
    L += ["* The column (cells/column.spice) with the bias and the divider, as the cal bench",
          "* places them: the gain stage loaded by its real next stages (sfbuf into the clamped",
          "* cds, cmpin into the comparator at rest). The cds sits clamped and sampling, its bus",
          "* node on VREF through 100 ohm (the bus amplifier's hard reset). COL is driven by the",
          "* pixel with its photodiode (10 fF and a current, as benches/pixel_on_col.inc), so the",
          "* auto-zero's kick on the column and its recovery are the chain's."]
    L += expand(ROOT / "cells/column.spice")
    L += [".option klu",
          f"VDDA_SRC VDDA_S 0 pwl(0 0 {T_RAMP:.3e} {{vdd}})", "RDDA VDDA_S VDDA 0.5",
          f"VDDD_SRC VDDD_S 0 pwl(0 0 {T_RAMP:.3e} {{vddd}})", "RDDD VDDD_S VDDD 0.5",
          f"IBIAS_SRC VDDA IBIAS pwl(0 0 {T_RAMP:.3e} 10u)", "RBIAS VDDA IBIAS 10Meg",
          f"VREF_SRC VREF_S 0 pwl(0 0 {T_RAMP:.3e} 1.2)", "RREF VREF_S VREF 100",
          "* phases at VDDA through 100 ohm (AZ and G5 as scheduled; CLAMP, SAMPLE high)",
          f"VAZ AZ_S 0 {pwl(sch['az'])}", "RAZ AZ_S AZ 100",
          f"VG5 G5_S 0 {pwl(sch['g5'])}", "RG5 G5_S G5 100",
          f"VHI HI_S 0 pwl(0 0 {T_RAMP:.3e} {{vdd}})", "RCLAMP HI_S CLAMP 100",
          "RSAMPLE HI_S SAMPLE 100", "RCSEL 0 COLSEL 100", "RBUS VREF BUS 100",
          "* trim bits at VDDD through 100 ohm into the column's level shifters"]
    for b in range(4, -1, -1):
        L += [f"VT{b} T{b}_S 0 {pwl(sch['bits'][b], 'vddd')}", f"RT{b} T{b}_S T{b}_L 100"]
    L += ["* the logic's other outputs at rest (as benches/ip_at_rest.inc): calibration off,",
          "* comparator inputs held on VREF",
          "RCAL 0 CAL_L 100", "RAZL 0 AZ_L 100", "RG5L 0 G5_L 100", "RSTPL 0 STEP_L 100",
          "RCRL VDDD CRST_L 100", "RSTBL 0 STROBE_L 100", "RSWL 0 SWAP_L 100",
          "CCMPL CMP_L 0 5f",
          "* the pixel on the column line, reset under each auto-zero; the photodiode's current",
          "VSEL SELPIX_S 0 0", "RSEL SELPIX_S SELPIX_N 100",
          f"VRST RSTPIX_S 0 {pwl(sch['rst'])}", "RRST RSTPIX_S RSTPIX_N 100",
          "XPIX COL RSTPIX_N SELPIX_N PD VDDA 0 pixel3t", "CPD PD 0 10f",
          f"IPD PD 0 {pwl(sch['ipd'])}",
          "XBIAS IBIAS VBN VBNC VBPS VOS IBCT IBCMP VDDA 0 bias",
          "XDIV VREF CAL_H TAP2 TAP10 0 divider",
          "* the bus amplifier's bias sink, unused here, ends on a kit PMOS diode as in the bus amplifier",
          "XMCT IBCT IBCT VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u",
          "XCOL COL VBN VBNC VBPS VOS IBCMP AZ G5 CLAMP SAMPLE COLSEL VREF BUS TAP2 TAP10 CAL_H",
          "+ T4_L T3_L T2_L T1_L T0_L CAL_L AZ_L G5_L STEP_L CRST_L STROBE_L SWAP_L CMP_L VDDD VDDA 0 column",
          ".save v(col) v(xcol.out)",
          ".control", "set num_threads=1",
          f"tran 20n {sch['t_end']:.4e}"]
    for name, t, _, _, _ in sch["reads"]:
        L += [f"meas tran col_{name} find v(col) at={t:.5e}",
              f"meas tran out_{name} find v(xcol.out) at={t:.5e}",
              f"echo \"gs_col_{name} = $&col_{name}\"",
              f"echo \"gs_out_{name} = $&out_{name}\""]
    L += ["wrdata gs_out_wave.txt v(xcol.out) v(col)", ".endc", ".end"]
    return L, sch


# ---- deck B: the rest of the chain ----------------------------------------------------------

def joined(lines: list) -> list:
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_body(lines: list, name: str) -> tuple:
    """(the .subckt line, its body lines) of subcircuit name in joined lines."""
    start = None
    for k, line in enumerate(lines):
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1].lower() == name:
            start = k
        elif start is not None and parts and parts[0].lower() == ".ends":
            return lines[start], lines[start + 1:k]
    raise ModelError(f"no subcircuit {name}")


def instance(lines: list, name: str) -> str:
    found = [l for l in lines if l.split() and l.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise ModelError(f"expected one instance {name}, found {len(found)}")
    return found[0]


REST_SUBCKT = "kowgain_rest"


def rest_subckt(root: Path = ROOT) -> list:
    """The one-column top (cells/kowgain_one.spice) with its column reduced to the column's sfbuf and cds
    (cells/column.spice's own instance lines), the divider left out: subcircuit kowgain_rest,
    the same ports as kowgain_one, its first port (COL there) the sfbuf's input. The gain stage's
    and the comparator's bias sinks end on kit PMOS diodes (bench fixtures, as the gain stage's
    and the bus amplifier's own diodes)."""
    top = joined((root / "cells/kowgain_one.spice").read_text().splitlines())
    col = joined((root / "cells/column.spice").read_text().splitlines())
    head, body = subckt_body(top, "kowgain_one")
    _, cbody = subckt_body(col, "column")
    xsf = instance(cbody, "XSF")
    xcds = instance(cbody, "XCDS")
    # the column's bias sampling (its held VBPSH feeds the sfbuf), tracking on AZ (AZG outside
    # calibration)
    xcb = instance(cbody, "XCB")
    if " AZG " not in xcb:
        raise ModelError("column's XCB does not track on AZG")
    xcb = xcb.replace(" AZG ", " AZ ", 1)
    instance(body, "XCOL")
    instance(body, "XDIV")
    keep = [l for l in body if not (l.split() and l.split()[0].upper() in ("XCOL", "XDIV"))]
    ports = head.split()[2:]
    if ports[0].upper() != "COL":
        raise ModelError("kowgain_one's first port is not COL")
    out = [f".subckt {REST_SUBCKT} " + " ".join(ports),
           "* generated by kowgain.model from cells/kowgain_one.spice and cells/column.spice:",
           "* the column reduced to its sfbuf (input: this cell's first port) and its cds",
           xsf.replace(" OUT ", " COL ", 1) if " OUT " in xsf else None,
           xcds,
           xcb,
           "XFXGS IBGS IBGS VDDA VDDA sg13_hv_pmos w=50u l=2u as=11p ad=11p ps=62.2u pd=62.2u",
           "XFXCM IBCMP IBCMP VDDA VDDA sg13_hv_pmos w=14u l=1u as=4.06p ad=4.06p ps=28.58u pd=28.58u",
           "* the comparator's decision line, without its shifter here: a DC path (bench fixture)",
           "RFXCMP CMP_L VSS 1e9"]
    if out[3] is None:
        raise ModelError("column's XSF does not take OUT")
    out += keep
    out.append(f".ends {REST_SUBCKT}")
    return out


# OUT steps, V, over the 0.8 V swing: five, since each row costs 14 to 22 s of CPU (model_rest at
# the four corners, `signoff sim signoff/kowgain.toml model --corner C`, schematic)
REST_POINTS = (0.0, 0.2, 0.4, 0.6, 0.8)
T_SIG0, T_SIG1 = 3.0e-6, 4.0e-6    # the row's signal (benches/row.inc, chain)
T_CLAMP_READ = 2.4e-6              # CLAMP falls at 2.4 us: the sample's reference
T_SIG_READ = 5.99e-6               # SAMPLE falls at 6.0 us
T_HELD_READ = 6.30e-6              # S held, before the measured column's COLSEL (6.315 us)
T_OUT_READ = 6.39e-6               # VOUT at the end of the measured column's transfer


def deck_rest(env: dict, out_wave: list) -> list:
    """model_rest.sp: benches/row.inc with the IP reduced to kowgain_rest; its first port (the
    sfbuf input) driven through 100 ohm by out_wave ((t, v): the gain stage's OUT from model_gs
    up to the signal's start) and then the chain's signal ramp of height dout."""
    if not out_wave or out_wave[-1][0] < T_SIG0 - 50e-9:
        raise ModelError("the gain stage's output waveform does not reach the signal's start")
    row = expand(ROOT / "benches/row.inc")
    # the IP's own include: its top cell replaced by the reduced one
    seen = [l for l in row if "---- cells/kowgain_one.spice ----" in l]
    if len(seen) != 1:
        raise ModelError(f"benches/row.inc: expected one cells/kowgain_one.spice, found {len(seen)}")
    a = row.index(seen[0])
    b = row.index("* ---- end of cells/kowgain_one.spice ----")
    row = row[:a] + rest_subckt() + row[b + 1:]
    joined_row = joined(row)
    xdut = [k for k, l in enumerate(joined_row) if l.split() and l.split()[0].upper() == "XDUT"]
    if len(xdut) != 1 or not joined_row[xdut[0]].rstrip().endswith(" kowgain_one"):
        raise ModelError("benches/ip_at_rest.inc: one XDUT of kowgain_one expected")
    joined_row[xdut[0]] = joined_row[xdut[0]].rstrip()[:-len("kowgain_one")] + REST_SUBCKT
    v0 = out_wave[-1][1]
    # within 20 uV of the simulated OUT from 0.1 us before AZ falls (at the clamp's release OUT
    # is still 2.3 to 2.7 mV from its settled level: model_gs at ss_hot and ff_hot, `signoff sim
    # signoff/kowgain.toml model`, schematic with the extracted gain stage), within 1 mV before
    # (the clamp, about 80 ns, settles that away)
    t_fine = T_AZ_FIRST - 0.1e-6
    pts = thin([(t, v) for t, v in out_wave if t < t_fine], 1e-3)
    pts += thin([(t, v) for t, v in out_wave if t_fine <= t < T_SIG0 - 20e-9], 20e-6)
    pts.append((T_SIG0, v0))
    src = "pwl(" + " ".join(f"{t:.5e} {v:.6f}" for t, v in pts) + \
        f" {T_SIG1:.5e} {{{v0:.6f}+dout}})"
    L = header_lines(env, "model_rest: sfbuf, cds, the bus and the bus amplifier, for the chain model")
    L += [".param g5on=1 prev_amp=1.5 dout=0"]
    L += joined_row
    L += ["* the sfbuf input: the gain stage's output at gain 5 (model_gs.sp, to 3.0 us), then the",
          "* chain's signal as a 1 us ramp of height dout (the pixel's constant current)",
          f"VGSO GSO_S 0 {src}", "RGSO GSO_S COL 100",
          ".save v(col) v(xdut.sfo) v(xdut.xcds.x) v(xdut.xcds.s) v(vout) v(vref)",
          ".control", "set num_threads=1"]
    for k, d in enumerate(REST_POINTS):
        L += [f"alterparam dout = {d}", "reset", "tran 2n 6.4u",
              f"meas tran o0 find v(col) at={T_CLAMP_READ:.4e}",
              f"meas tran o1 find v(col) at={T_SIG_READ:.4e}",
              f"meas tran f0 find v(xdut.sfo) at={T_CLAMP_READ:.4e}",
              f"meas tran f1 find v(xdut.sfo) at={T_SIG_READ:.4e}",
              f"meas tran sh find v(xdut.xcds.s) at={T_HELD_READ:.4e}",
              f"meas tran vr find v(vref) at={T_OUT_READ:.4e}",
              f"meas tran vo find v(vout) at={T_OUT_READ:.4e}"]
        for q in ("o0", "o1", "f0", "f1", "sh", "vr", "vo"):
            L.append(f"echo \"rest_{q}_{k} = $&{q}\"")
    L += [".endc", ".end"]
    return L


def thin(wave: list, tol: float) -> list:
    """The fewest corners of a PWL that keeps every point of wave within tol of it (greedy):
    each corner of a PWL source is a breakpoint that cuts ngspice's time step."""
    if len(wave) < 3:
        return list(wave)
    out = [wave[0]]
    i = 0
    j = 2
    while j < len(wave):
        (t0, v0), (t1, v1) = wave[i], wave[j]
        ok = all(abs(v0 + (v1 - v0) * (t - t0) / (t1 - t0) - v) <= tol for t, v in wave[i + 1:j])
        if ok:
            j += 1
        else:
            i = j - 1
            out.append(wave[i])
            j = i + 2
    out.append(wave[-1])
    return out


def read_wave(path: Path, t_max: float) -> list:
    """(t, out, col) rows of model_gs.sp's wrdata file (OUT and COL), up to t_max."""
    rows = measure.read_table(path, 4)
    wave = [(r[0], r[1], r[3]) for r in rows if r[0] <= t_max]
    if len(wave) < 10 or any(b[0] <= a[0] for a, b in zip(wave, wave[1:])) \
            or any(r[0] != r[2] for r in rows):
        raise ModelError(f"{path}: no usable waveform up to {t_max:g} s")
    return wave


# ---- deck C: the noise terms (benches/noise.sp itself) --------------------------------------

NOISE_TERMS = ("pixel", "colload", "calmux", "gainstage", "sfbuf", "bias", "clamp", "sample",
               "other", "ctia_ca", "ctia_amp", "transfer_other", "ctia_co")


def deck_noise(env: dict) -> list:
    lines = expand(ROOT / "benches/noise.sp")
    return header_lines(env, "model_noise: benches/noise.sp at this corner") + lines[:-1] + [".end"] \
        if lines and lines[-1].strip().lower() == ".end" else _no_end("benches/noise.sp")


def _no_end(name: str):
    raise ModelError(f"{name} does not end in .end")


def noise_terms(run: Path) -> dict:
    """{1: terms, 5: terms}: each input-referred term (V rms) of benches/noise.sp's estimate,
    by kowgain.measure (the noise bench's own post script's functions)."""
    meta = measure.read_meta(run / "noise_meta.txt")
    phases = {}
    for name in ("p1_g5", "p2_g5", "p1_g1", "p2_g1", "p3", "p4"):
        total, entries = measure.read_noise_raw(run / f"noise_{name}.raw")
        phases[name] = measure.device_noise(total, entries, f"noise_{name}.raw")
    out = {}
    for g in (5, 1):
        tag = f"g{g}"
        m = dict(meta, g_s=meta[f"g_s_{tag}"])
        terms, _ = measure.noise_estimate(m, {"p1": phases[f"p1_{tag}"], "p2": phases[f"p2_{tag}"],
                                              "p3": phases["p3"], "p4": phases["p4"]})
        if set(terms) != set(NOISE_TERMS):
            raise ModelError(f"noise terms {sorted(terms)} are not the model's {NOISE_TERMS}")
        out[g] = terms
    return out


# ---- deck D: one readout row of the whole chain at gain 5 -----------------------------------

ROW_READS = (("col_az", "v(col)", 2.2e-6), ("col_cl", "v(col)", 2.4e-6),
             ("col_rst", "v(col)", 2.9e-6), ("col_ref", "v(col)", 2.99e-6),
             ("col_sig", "v(col)", 5.9e-6),
             ("col_sm", "v(col)", 6.0e-6), ("out_cl", "v(xdut.xcol.out)", 2.4e-6),
             ("out_sm", "v(xdut.xcol.out)", 5.99e-6), ("vout_end", "v(vout)", 6.39e-6),
             ("vref_end", "v(vref)", 6.39e-6))


def deck_row(env: dict) -> list:
    """benches/row.inc and benches/pixel_on_col.inc as the chain bench's gain-5 function row:
    the measured column after an over-range previous one, dCOL from 2.9 to 5.9 us, dVOUT =
    VREF - VOUT at 6.39 us."""
    L = header_lines(env, "model_row: one readout row of the whole chain at gain 5")
    L += [".param g5on=1 isig=2.46n prev_amp=1.5 tsig_end=4u"]
    L += expand(ROOT / "benches/row.inc")
    L += expand(ROOT / "benches/pixel_on_col.inc")
    L += [".save v(col) v(vout) v(vref) v(xdut.xcol.out)", ".control", "set num_threads=1",
          "tran 2n 6.4u"]
    for name, vec, t in ROW_READS:
        L += [f"meas tran {name} find {vec} at={t:.4e}", f"echo \"row_{name} = $&{name}\""]
    L += [".endc", ".end"]
    return L


# ---- fits -----------------------------------------------------------------------------------

def polyfit(x: list, y: list, deg: int) -> tuple:
    """Least-squares polynomial y = sum c_k x^k, k = 0..deg. Returns (coefficients, rms
    residual, largest |residual|). Needs more points than coefficients and distinct x."""
    n = len(x)
    if n != len(y) or n <= deg + 1 - 1 or n < deg + 2:
        raise ModelError(f"fit of degree {deg} needs at least {deg + 2} points, got {n}")
    if len(set(round(v, 12) for v in x)) < deg + 1:
        raise ModelError("fit needs distinct x values")
    for v in list(x) + list(y):
        if not math.isfinite(v):
            raise ModelError("fit: a value is not finite")
    # scale x to [-1, 1] for conditioning, solve the normal equations, scale back
    lo, hi = min(x), max(x)
    mid, half = (hi + lo) / 2, (hi - lo) / 2
    u = [(v - mid) / half for v in x]
    m = deg + 1
    a = [[sum(uu ** (i + j) for uu in u) for j in range(m)] for i in range(m)]
    b = [sum(yy * uu ** i for uu, yy in zip(u, y)) for i in range(m)]
    for i in range(m):
        p = max(range(i, m), key=lambda r: abs(a[r][i]))
        if abs(a[p][i]) < 1e-14:
            raise ModelError("fit: singular")
        a[i], a[p] = a[p], a[i]
        b[i], b[p] = b[p], b[i]
        for r in range(i + 1, m):
            f = a[r][i] / a[i][i]
            for c in range(i, m):
                a[r][c] -= f * a[i][c]
            b[r] -= f * b[i]
    cu = [0.0] * m
    for i in range(m - 1, -1, -1):
        cu[i] = (b[i] - sum(a[i][c] * cu[c] for c in range(i + 1, m))) / a[i][i]
    # expand sum cu_i ((x - mid)/half)^i into powers of x
    coef = [0.0] * m
    for i, ci in enumerate(cu):
        for k in range(i + 1):
            coef[k] += ci * math.comb(i, k) * (-mid) ** (i - k) / half ** i
    res = [yy - sum(c * xx ** k for k, c in enumerate(coef)) for xx, yy in zip(x, y)]
    return coef, math.sqrt(sum(r * r for r in res) / n), max(abs(r) for r in res)


def fit_gainstage(figs: dict, sch: dict) -> dict:
    """The gain stage's parameters (gainstage_model) from model_gs.sp's readings.

    At code 16 of each gain: OUT against x = COL(first reading) - COL, fitted by
    OUT = VOS_OUT + G x (1 + C2 x + C3 x^2). At codes 0, 1, 2, 4, 8 and 31 the one full-scale
    step with that polynomial gives G. The trim: 1/G = A + B k + sum_b D_b bit_b, with A = 1/G at
    code 0, each bit's own weight from its code (B k + D_b = 1/G(2^b) - A: the binary units are
    not exact multiples, bit 4 being one main unit and bits 0-3 small ones), B the least-squares
    slope over the codes; code 31 is not fitted, its residual is printed. The drift of OUT in
    the staircase's last dwell (no current), less what the column's own move explains at the
    chord gain, is printed only: it is a few uV/us, inside what the pixel's own settling leaves
    in that estimate, and would move the fit by under 0.01 %.

    With code 16 alone (gain 1 in the CI bench, GS_CODES_CI) the trim is the capacitor ratio
    about the measured code 16: A = F/(F + 16) / G16, B = 1/(F + 16) / G16, every D_b = 0 (F: the fixed
    feedback units, TRIM_FIXED_U), so 1/G at code 16 is the measured one; 'trim' says which."""
    reads = {name: (t, g, code, xn) for name, t, g, code, xn in sch["reads"]}
    segs = {}
    for name, (t, g, code, xn) in reads.items():
        seg, pt = name.split("_")
        segs.setdefault((g, code), {})[pt] = (t, figs[f"gs_col_{name}"], figs[f"gs_out_{name}"])
    out = {}
    for g in (5, 1):
        s16 = segs[(g, 16)]
        t0, c0, o0 = s16["p0"]
        pts = sorted((k for k in s16 if k.startswith("p")), key=lambda k: int(k[1:]))
        tl, cl, ol = s16[pts[-1]]
        th, ch, oh = s16["hold"]
        chord = (ol - o0) / (c0 - cl)
        drift = ((oh - ol) + chord * (ch - cl)) / (th - tl)
        x = [c0 - s16[k][1] for k in pts]
        y = [s16[k][2] for k in pts]
        coef, rms, worst = polyfit(x, y, 3)
        vos, gain = coef[0], coef[1]
        if not 0.5 < gain / g < 1.5:
            raise ModelError(f"gain stage at gain {g}: fitted gain {gain:.4g}")
        c2, c3 = coef[2] / gain, coef[3] / gain
        inv = {16: 1 / gain}
        codes = sorted({code for (gg, code) in segs if gg == g})
        if codes == [16]:
            f = TRIM_FIXED_U[g]
            a0, bslope = inv[16] * f / (f + 16), inv[16] / (f + 16)
            out[g] = {"A": a0, "B": bslope, "D": [0.0] * 5, "C2": c2, "C3": c3, "VOS_OUT": vos,
                      "G16": gain, "fit_rms": rms, "fit_max": worst, "drift": drift,
                      "trim": "ratio"}
            continue
        if codes != sorted(CODES_TRIM):
            raise ModelError(f"gain stage at gain {g}: codes {codes}, not 16 alone nor "
                             f"{sorted(CODES_TRIM)}")
        for code in CODES_TRIM:
            if code == 16:
                continue
            s = segs[(g, code)]
            xx = s["p0"][1] - s["p1"][1]
            dy = s["p1"][2] - s["p0"][2]
            if xx <= 0 or dy <= 0:
                raise ModelError(f"gain stage at gain {g}, code {code}: step {xx:.4g} V, "
                                 f"OUT {dy:.4g} V")
            inv[code] = xx * (1 + c2 * xx + c3 * xx * xx) / dy
        a0 = inv[0]
        codes = sorted(inv)
        lin, _, _ = polyfit([float(k) for k in codes], [inv[k] for k in codes], 1)
        bslope = lin[1]
        d = [inv[1 << bit] - a0 - bslope * (1 << bit) for bit in range(5)]
        pred31 = a0 + bslope * 31 + sum(d)
        out[g] = {"A": a0, "B": bslope, "D": d, "C2": c2, "C3": c3, "VOS_OUT": vos,
                  "G16": gain, "fit_rms": rms, "fit_max": worst,
                  "trim31_pct": 100 * (pred31 / inv[31] - 1), "drift": drift,
                  "G0": 1 / inv[0], "G31": 1 / inv[31], "trim": "measured"}
    return out


def fit_rest(figs: dict) -> dict:
    """sfbuf, cds and bus amplifier parameters from model_rest.sp's readings.

    sfbuf: SFO = SF0 + GSF (OUT - VIN0) + SF2 (OUT - VIN0)^2 at the sampling instant (5.99 us),
    VIN0 the start level. cds: S - VREF = S0 + K dSFO + K2 dSFO^2, dSFO from the follower's
    settled start level SF0 to SAMPLE (5.99 us), S held (6.30 us). bus amplifier: VREF - VOUT = T0 + GCT (S -
    VREF) + T2 (S - VREF)^2 at the end of the transfer (6.39 us)."""
    n = len(REST_POINTS)
    get = lambda q: [figs[f"rest_{q}_{k}"] for k in range(n)]
    o0, o1, f0, f1, sh, vr, vo = (get(q) for q in ("o0", "o1", "f0", "f1", "sh", "vr", "vo"))
    vin0 = o1[0]
    sf, sf_rms, sf_max = polyfit([v - vin0 for v in o1], f1, 2)
    # the sample's input step from the follower's settled start level SF0, not from its level
    # at the clamp's release (f0): the model's gain stage is static, so what OUT's settling
    # after the auto-zero leaves on the sample goes into S0 (OUT 2.3 to 2.7 mV from its settled
    # level at 2.4 us: model_gs at ss_hot and ff_hot, `signoff sim signoff/kowgain.toml model`)
    dsfo = [b - sf[0] for b in f1]
    cds, cds_rms, cds_max = polyfit(dsfo, [s - r for s, r in zip(sh, vr)], 2)
    xs = [s - r for s, r in zip(sh, vr)]
    ct, ct_rms, ct_max = polyfit(xs, [r - v for r, v in zip(vr, vo)], 2)
    p = {"VIN0": vin0, "SF0": sf[0], "GSF": sf[1], "SF2": sf[2], "S0": cds[0], "K": cds[1],
         "K2": cds[2], "T0": ct[0], "GCT": ct[1], "T2": ct[2],
         "sf_rms": sf_rms, "cds_rms": cds_rms, "ct_rms": ct_rms,
         "sf_max": sf_max, "cds_max": cds_max, "ct_max": ct_max}
    # signs and orders only: a planted fault may move a ratio far (CS a tenth: GCT near 0.1)
    if not (0.5 < p["GSF"] < 1.1 and 0.0 < p["K"] < 1.05 and 0.0 < p["GCT"] < 3.0):
        raise ModelError(f"rest of the chain: implausible fit GSF {p['GSF']:.4g} K {p['K']:.4g} "
                         f"GCT {p['GCT']:.4g}")
    return p


# ---- the model in Icarus --------------------------------------------------------------------

MODEL_SOURCES = ("model/gainstage_model.sv", "model/sfbuf_model.sv", "model/cds_model.sv",
                 "model/ctia_model.sv", "model/kowgain_chain.sv")
TB = "tb/kowgain_chain_tb.sv"


def svh_text(gs: dict, rest: dict, noise: dict, row: dict, vcol0: float, corner: str) -> str:
    """model_params.svh: the chain model's parameters at one corner."""
    p = {"A5": gs[5]["A"], "B5": gs[5]["B"], "A1": gs[1]["A"], "B1": gs[1]["B"],
         "C2": gs[5]["C2"], "C3": gs[5]["C3"], "VOS_OUT": gs[5]["VOS_OUT"],
         "C2_1": gs[1]["C2"], "C3_1": gs[1]["C3"], "VOS_OUT_1": gs[1]["VOS_OUT"]}
    for g, tag in ((5, "D5"), (1, "D1")):
        for bit in range(5):
            p[f"{tag}_{bit}"] = gs[g]["D"][bit]
    for key in ("VIN0", "SF0", "GSF", "SF2", "S0", "K", "K2", "T0", "GCT", "T2"):
        p[key] = rest[key]
    for g in (1, 5):
        for term in NOISE_TERMS:
            p[f"N{g}_{term.upper()}"] = noise[g][term]
    for k, v in p.items():
        if not math.isfinite(v):
            raise ModelError(f"parameter {k} is {v}")
    plist = ", ".join(f".{k}({v:.10g})" for k, v in p.items())
    return "\n".join([
        f"// generated by kowgain.model at corner {corner}: the chain model's parameters from",
        "// this run's block simulations (model_gs, model_rest, model_noise) and the transistor",
        "// row's column line (model_row: at 2.99 us, where the gain stage's waveform that",
        "// model_rest replays ends, and at SAMPLE's fall). Not a source file: made again on",
        "// every run.",
        f"// The trim at gain 5 / gain 1: {gs[5]['trim']} / {gs[1]['trim']} (ratio: the capacitor ratio",
        "// about the measured code 16, kowgain.model.fit_gainstage).",
        f"`define KOWGAIN_CHAIN_PARAMS {plist}",
        "localparam real P_VREF = 1.2;",
        f"localparam real P_VCOL0 = {vcol0:.6f};",
        "localparam logic [4:0] P_CODE = 5'd16;",
        f"localparam real P_ROW_COL_REF = {row['row_col_ref']:.9f};",
        f"localparam real P_ROW_COL_SM = {row['row_col_sm']:.9f};", ""])


def run_model(run: Path, root: Path = ROOT, npt: int = 0) -> dict:
    """Compile and run the chain model's bench in run (model_params.svh there); npt: the
    transfer's points per gain (0: the bench's own 41)."""
    if not (run / "model_params.svh").is_file():
        raise ModelError("model_params.svh missing")
    srcs = [str(root / TB)] + [str(root / s) for s in MODEL_SOURCES]
    try:
        comp = subprocess.run(["iverilog", "-g2012", "-I", str(run), "-o", str(run / "model.vvp")]
                              + srcs, capture_output=True, text=True, timeout=120)
        if comp.returncode != 0:
            raise ModelError(f"iverilog: {comp.stderr.strip()[:400]}")
        res = subprocess.run(["vvp", "-n", "model.vvp"] + ([f"+npt={npt}"] if npt else []),
                             cwd=run, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as err:
        raise ModelError(f"{err.filename} not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError("the model's bench timed out") from None
    (run / "model_sv.log").write_text(res.stdout + "\n---- stderr ----\n" + res.stderr)
    if res.returncode != 0 or "model_done = 1" not in res.stdout:
        raise ModelError(f"vvp: exit {res.returncode}, bench not finished (see model_sv.log)")
    return parse_figures(res.stdout, "model bench")


def read_csv(path: Path, header: str) -> list:
    """Rows of a CSV whose first line is exactly header; every row as many fields."""
    if not path.is_file():
        raise ModelError(f"{path.name} missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != header:
        raise ModelError(f"{path.name}: header is not {header!r}")
    n = len(header.split(","))
    rows = [l.split(",") for l in lines[1:]]
    if not rows or any(len(r) != n for r in rows):
        raise ModelError(f"{path.name}: garbled rows")
    return rows


def transfer_inl(run: Path) -> dict:
    """Endpoint INL (% FS) of the model's transfer at each gain, from model_transfer.csv."""
    rows = read_csv(run / "model_transfer.csv", "gain,dcol_v,dvout_v")
    out = {}
    for g in ("1", "5"):
        pts = [(float(r[1]), float(r[2])) for r in rows if r[0] == g]
        if len(pts) < 3:
            raise ModelError(f"model_transfer.csv: no curve at gain {g}")
        try:
            out[int(g)] = measure.endpoint_inl_pct([p[0] for p in pts], [p[1] for p in pts])
        except measure.MeasureError as err:
            raise ModelError(str(err)) from None
    return out


# ---- the bench ------------------------------------------------------------------------------

def corner_env() -> dict:
    env = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise ModelError(f"{key} is not set (run as signoff's command bench)")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[key]).is_file():
            raise ModelError(f"{key}: {os.environ[key]} missing")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError("SIGNOFF_VDD is not a number") from None
    return {"run": Path(os.environ["SIGNOFF_DIR"]).resolve(), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": vdd}


def cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def gs_figure_lines(p: dict, g: int) -> list:
    """The gain stage's fitted figures at gain g; the trim's (codes 0 and 31, A, B, each bit's
    D) only where the trim was measured (make model-trim), not with the ratio trim of the CI
    bench."""
    out = [f"gs_g{g}_code16 = {p['G16']:.6f}"]
    if p["trim"] == "measured":
        out += [f"gs_g{g}_code0 = {p['G0']:.6f}", f"gs_g{g}_code31 = {p['G31']:.6f}",
                f"gs_a{g} = {p['A']:.7f}", f"gs_b{g} = {p['B']:.4e}",
                *[f"gs_d{g}_bit{b} = {p['D'][b]:.4e}" for b in range(5)],
                f"gs_trim31_resid_g{g}_pct = {p['trim31_pct']:.4f}"]
    out += [f"gs_c2_g{g} = {p['C2']:.5f}", f"gs_c3_g{g} = {p['C3']:.5f}",
            f"gs_vos_out_g{g}_v = {p['VOS_OUT']:.5f}",
            f"gs_fit_rms_g{g}_uv = {1e6 * p['fit_rms']:.3f}",
            f"gs_drift_g{g}_uv_per_us = {p['drift']:.3f}"]   # V/s is uV/us
    return out


def bench() -> list:
    """All of the model bench at this corner; returns the figure lines to print."""
    env = corner_env()
    run = env["run"]
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    cpu = {}
    c0 = cpu_children()
    # a) the gain stage
    gs_lines, sch = deck_gs(env)
    expect = [f"gs_{q}_{name}" for name, *_ in sch["reads"] for q in ("col", "out")]
    gs_figs = run_ngspice(run, "model_gs", gs_lines, expect, "gs_")
    gs = fit_gainstage(gs_figs, sch)
    c1 = cpu_children(); cpu["gs"] = c1 - c0
    # b) the rest of the chain, fed by the gain stage's output at gain 5 up to the signal: the
    # auto-zero's release, OUT's settling and the column's own moves (the pixel's) to 3.0 us, as
    # in the chain; the model takes the column's moves from there on (the transistor row's)
    wave = [(t, o) for t, o, _ in read_wave(run / "gs_out_wave.txt", T_SIG0)]
    rest_lines = deck_rest(env, wave)
    expect = [f"rest_{q}_{k}" for k in range(len(REST_POINTS))
              for q in ("o0", "o1", "f0", "f1", "sh", "vr", "vo")]
    rest = fit_rest(run_ngspice(run, "model_rest", rest_lines, expect, "rest_"))
    c2 = cpu_children(); cpu["rest"] = c2 - c1
    # c) the noise terms
    run_ngspice(run, "model_noise", deck_noise(env), [], "-")
    try:
        noise = noise_terms(run)
    except measure.MeasureError as err:
        raise ModelError(f"noise: {err}") from None
    c3 = cpu_children(); cpu["noise"] = c3 - c2
    # d) the transistor row at gain 5
    row = run_ngspice(run, "model_row", deck_row(env), [f"row_{n}" for n, _, _ in ROW_READS],
                      "row_")
    c4 = cpu_children(); cpu["row"] = c4 - c3
    dcol = row["row_col_rst"] - row["row_col_sig"]
    dvout_tr = row["row_vref_end"] - row["row_vout_end"]
    if dcol <= 0.05 or dvout_tr <= 0:
        raise ModelError(f"transistor row: dCOL {dcol:.4g} V, dVOUT {dvout_tr:.4g} V")
    g_tr = dvout_tr / dcol
    # the model
    vcol0 = gs_figs["gs_col_s0_p0"]   # the column's reset level, as the pixel sets it
    (run / "model_params.svh").write_text(svh_text(gs, rest, noise, row, vcol0, env["corner"]))
    mf = run_model(run)
    for key in ("agree_dvout_v", "vn_g1_uv", "vn_g5_uv", "dr_g1_db", "dr_g5_db",
                "gain_chain_small_g5", "gain_chain_small_g1", "conv_fs_g1", "conv_fs_g5"):
        if key not in mf:
            raise ModelError(f"model bench: no {key}")
    inl = transfer_inl(run)
    read_csv(run / "model_dr.csv", "gain,signal_v,snr_db")
    nrows = read_csv(run / "model_noise.csv", "term,g1_uv,g5_uv")
    if [r[0] for r in nrows] != list(NOISE_TERMS) + ["total"]:
        raise ModelError("model_noise.csv: terms garbled")
    # the model's sum against the measurement's own (kowgain.measure.noise_sum)
    for g in (1, 5):
        ref = 1e6 * measure.noise_sum(noise[g])
        if abs(mf[f"vn_g{g}_uv"] / ref - 1) > 1e-4:
            raise ModelError(f"model noise at gain {g}: {mf[f'vn_g{g}_uv']} uV against {ref} uV")
    g_model = mf["agree_dvout_v"] / dcol
    c5 = cpu_children(); cpu["model"] = c5 - c4
    out = [f"dr_g1_db = {mf['dr_g1_db']:.4f}",
           f"gain_agree_pct = {100 * abs(g_model / g_tr - 1):.4f}",
           f"dr_g5_db = {mf['dr_g5_db']:.4f}",
           f"vn_g1_uv = {mf['vn_g1_uv']:.3f}",
           f"vn_g5_uv = {mf['vn_g5_uv']:.3f}",
           f"chain_gain_model_g5 = {g_model:.6f}",
           f"chain_gain_transistor_g5 = {g_tr:.6f}",
           f"chain_dcol_transistor_g5_v = {dcol:.6f}",
           f"chain_gain_small_g5 = {mf['gain_chain_small_g5']:.6f}",
           f"chain_gain_small_g1 = {mf['gain_chain_small_g1']:.6f}",
           f"conv_fs_model_g1 = {mf['conv_fs_g1']:.6f}",
           f"conv_fs_model_g5 = {mf['conv_fs_g5']:.6f}",
           f"inl_model_g1_pct = {inl[1]:.4f}",
           f"inl_model_g5_pct = {inl[5]:.4f}",
           f"gain_stage_row_g5 = {(row['row_out_sm'] - row['row_out_cl']) / (row['row_col_cl'] - row['row_col_sm']):.6f}"]
    for g in (5, 1):
        out += gs_figure_lines(gs[g], g)
    out += [f"sf_gain = {rest['GSF']:.6f}", f"sf_2 = {rest['SF2']:.5f}",
            f"cds_k = {rest['K']:.6f}", f"cds_k2 = {rest['K2']:.5f}",
            f"cds_s0_mv = {1e3 * rest['S0']:.4f}", f"ctia_gain = {rest['GCT']:.6f}",
            f"ctia_t2 = {rest['T2']:.5f}", f"ctia_t0_mv = {1e3 * rest['T0']:.4f}",
            f"sf_fit_rms_uv = {1e6 * rest['sf_rms']:.3f}",
            f"cds_fit_rms_uv = {1e6 * rest['cds_rms']:.3f}",
            f"ctia_fit_rms_uv = {1e6 * rest['ct_rms']:.3f}"]
    for g in (1, 5):
        for term in NOISE_TERMS:
            out.append(f"noise_g{g}_{term}_uv = {1e6 * noise[g][term]:.3f}")
    for k, v in cpu.items():
        out.append(f"cpu_{k}_s = {v:.2f}")
    out.append(f"cpu_total_s = {sum(cpu.values()):.2f}")
    out.append("noise_is_estimate = 1")
    return out


# ---- the full linearity from the model (make linearity, outside CI) ------------------------

LIN_POINTS = 801


def linearity(runs: list, work: Path) -> str:
    """doc/model_linearity.md's text: the model's endpoint INL over the column swing at each
    gain, LIN_POINTS points, at each corner whose model bench run folder is in runs (each holds
    that run's model_params.svh)."""
    if not runs:
        raise ModelError("linearity: no model run folders")
    rows = []
    for run in sorted(runs):
        svh = run / "model_params.svh"
        head = svh.read_text().splitlines()[0] if svh.is_file() else ""
        m = re.search(r"at corner (\S+):", head)
        if not m:
            raise ModelError(f"{svh}: not a model parameter file")
        corner = m.group(1)
        dest = work / corner
        dest.mkdir(parents=True, exist_ok=True)
        shutil.copy(svh, dest / "model_params.svh")
        run_model(dest, npt=LIN_POINTS)
        inl = transfer_inl(dest)
        tr = read_csv(dest / "model_transfer.csv", "gain,dcol_v,dvout_v")
        if sum(1 for r in tr if r[0] == "1") != LIN_POINTS:
            raise ModelError(f"{corner}: the transfer has not {LIN_POINTS} points")
        fs = {g: float([r for r in tr if r[0] == g][-1][2]) - float([r for r in tr if r[0] == g][0][2])
              for g in ("1", "5")}
        rows.append((corner, inl[1], inl[5], fs["1"], fs["5"]))
    commit = head_commit()
    out = ["# Linearity from the chain model",
           "",
           "Generated by `make linearity` (python3 -m kowgain.model linearity); do not edit.",
           f"Model: model/kowgain_chain.sv at commit {commit}, its parameters from the model bench's",
           "block simulations at each corner (`signoff sim signoff/kowgain.toml model --corner C`,",
           "schematic with the extracted gain stage), then the model's transfer over the column",
           f"swing with {LIN_POINTS} points per gain (0 to 0.8 V at gain 1, 0 to 0.16 V at gain 5).",
           "Endpoint INL in % of full scale (the output's swing between the end points). These are",
           "the model's figures, not the transistors': the transistor row is inl_g1 (inl bench).",
           "",
           "| corner | INL gain 1 (% FS) | INL gain 5 (% FS) | output swing gain 1 (V) | output swing gain 5 (V) |",
           "|---|---|---|---|---|"]
    for corner, i1, i5, f1, f5 in rows:
        out.append(f"| {corner} | {i1:.4f} | {i5:.4f} | {f1:.4f} | {f5:.4f} |")
    worst = max(rows, key=lambda r: r[1])
    out += ["", f"Worst at gain 1: {worst[1]:.4f} % FS at {worst[0]} (limit of the inl_g1 row: 0.5 % FS)."]
    return "\n".join(out) + "\n"


def trim_record(runs: list, work: Path) -> str:
    """doc/model_trim.md's text: the gain stage's trim measured at each corner whose finished
    model bench run folder is in runs (its header.spice and cells.spice: the corner's models and
    netlist), with model_gs.sp at every code of CODES_TRIM, run in work/CORNER."""
    if not runs:
        raise ModelError("trim: no model run folders")
    rows = []
    for run in runs:
        header, netlist = run / "header.spice", run / "cells.spice"
        if not header.is_file() or not netlist.is_file():
            raise ModelError(f"{run}: no header.spice and cells.spice (not a model bench run)")
        text = header.read_text()
        mc = re.match(r"^\*\s*(\S+)", text)
        mv = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not mc or not mv:
            raise ModelError(f"{header}: no corner name or vdd")
        corner = mc.group(1)
        dest = work / corner
        dest.mkdir(parents=True, exist_ok=True)
        write_spiceinit(dest)
        env = {"run": dest, "header": str(header.resolve()), "netlist": str(netlist.resolve()),
               "corner": corner, "vdd": float(mv.group(1))}
        lines, sch = deck_gs(env, GS_CODES_TRIM)
        expect = [f"gs_{q}_{name}" for name, *_ in sch["reads"] for q in ("col", "out")]
        gs = fit_gainstage(run_ngspice(dest, "model_gs", lines, expect, "gs_"), sch)
        rows.append((corner, gs))
    commit = head_commit()
    out = ["# The gain stage's trim from its block simulation",
           "",
           "Generated by `make model-trim` (python3 -m kowgain.model trim); do not edit.",
           f"Commit {commit}: model_gs.sp (kowgain/model.py) at trim codes "
           f"{', '.join(str(c) for c in CODES_TRIM)} at each corner, in the models and netlist of",
           "a finished model bench run (`signoff sim signoff/kowgain.toml model --corner C`,",
           "schematic with the extracted gain stage). 1/G = A + B k + sum_b D_b bit_b: A = 1/G at",
           "code 0, B the least-squares slope over the codes, D_b each bit's own departure; code 31",
           "is predicted, not fitted (its residual). The CI bench simulates gain 1 at code 16 alone,",
           "where the model runs (kowgain.model GS_CODES_CI); this record is outside CI.",
           "",
           "| corner | gain | G at 0 | G at 16 | G at 31 | A | B | D_0 | D_1 | D_2 | D_3 | D_4 | code 31 residual (%) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, gs in rows:
        for g in (5, 1):
            p = gs[g]
            out.append(f"| {corner} | {g} | {p['G0']:.5f} | {p['G16']:.5f} | {p['G31']:.5f} | "
                       f"{p['A']:.6f} | {p['B']:.4e} | " +
                       " | ".join(f"{v:.2e}" for v in p["D"]) + f" | {p['trim31_pct']:.4f} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "linearity":
        if len(argv) < 4:
            print("usage: python3 -m kowgain.model linearity RUNS_DIR OUT.md CORNER...",
                  file=sys.stderr)
            return 2
        try:
            runs = []
            for corner in argv[3:]:
                run = Path(argv[1]) / corner / "spec" / "model" / corner
                log = run / "command.log"
                if not (run / "model_params.svh").is_file() or not log.is_file() \
                        or "dr_g1_db = " not in log.read_text():
                    raise ModelError(f"{corner}: no finished model bench run in {run}")
                runs.append(run)
            text = linearity(runs, Path(argv[1]) / "lin")
        except ModelError as err:
            print(f"model linearity: {err}", file=sys.stderr)
            return 1
        Path(argv[2]).write_text(text)
        print(text, end="")
        return 0
    if argv and argv[0] == "trim":
        if len(argv) < 4:
            print("usage: python3 -m kowgain.model trim WORK_DIR OUT.md RUN_FOLDER...",
                  file=sys.stderr)
            return 2
        try:
            text = trim_record([Path(a) for a in argv[3:]], Path(argv[1]))
        except (ModelError, measure.MeasureError) as err:
            print(f"model trim: {err}", file=sys.stderr)
            return 1
        Path(argv[2]).write_text(text)
        print(text, end="")
        return 0
    if argv:
        print("usage: python3 -m kowgain.model (as signoff's command bench)", file=sys.stderr)
        return 2
    try:
        lines = bench()
    except (ModelError, measure.MeasureError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    # print only once every figure was made: a failure leaves no partial figures
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
