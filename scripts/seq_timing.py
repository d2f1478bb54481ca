#!/usr/bin/env python3
"""seq_timing: the synthesised sequencer's delays against the windows the circuit gives it.

A signoff command bench (cell = clkgen, ladder, comparator, drv), run once a corner from the
project root, in $SIGNOFF_DIR:
  1. yosys synthesises logic/seq.sv to sky130_fd_sc_hd (flow/seq/synth.tcl), and OpenROAD's
     resizer sets the drive (flow/seq/size.tcl) against SIZE_TARGET_NS at the slow Liberty,
     with the design's loads (DESIGN_EN_FF a drv input): one netlist for every corner;
  2. OpenSTA reads the Liberty pin capacitance on SEQCK, DH and DL (flow/seq/sta.tcl);
  3. ngspice runs flow/seq/windows.sp with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
     the seqck and d windows, ORST against an enabled drv's G on each gap net, the edges of
     SEQCK, DH and DL, a drv cell's EN capacitance
     (the gap nets and SEQCK loaded with their drv inputs and the wire estimates of
     cells/bhapre.spice);
  4. Icarus runs tests/logic/seq_tb.sv on the synthesised netlist (its self-check must pass)
     and dumps every net's activity (flow/seq/vcd.sv);
  5. OpenSTA again, with those edges and loads: the worst SEQCK-to-q and DH/DL-to-q delays and
     report_power from the VCD (SEQCK and CLK at 20 MHz, the bench's 400 slots).
Prints as "name = number": seqck_slack_ns, d_slack_ns, seq_delay_max_ns, seq_power_mw,
orst_after_ns, orst_before_ns and the figures behind them. Exits non-zero when a tool, a file or a figure is missing.

Liberty: the nearest pessimistic one of the kit for each signoff corner (CORNER_LIB); sizing
always with SIZE_LIB.
Load of each enable bit: its drv EN inputs (counted in cells/bhapre.spice) times the EN
capacitance simulated here, plus WIRE_FF of route (environment SEQ_WIRE_FF overrides it for the
timing, not for the sizing).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBDIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# signoff corner -> Liberty: ss 1.71 V takes the 1.60 V tables, 85 C the 100 C ones
CORNER_LIB = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ss_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
# route from the sequencer to its drv cells until the core is drawn: about 150 um of met1/met2
# at about 0.13 fF/um
WIRE_FF = 20.0
# sizing (the same at every corner): the slow corner's Liberty, where the enables fill the most
# of their window (1.7 ns at ss_cold); the arrival aimed at leaves 0.3 ns of it for the SEQCK
# load and the route; a drv EN input and the edges taken above every corner's simulated values
# (1.5 .. 2.4 fF, SEQCK 0.17 .. 0.20 ns, DH/DL 0.12 .. 0.19 ns)
SIZE_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
SIZE_TARGET_NS = 1.4
DESIGN_EN_FF = 2.5
DESIGN_SLEW_NS = 0.25
CELL_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GAP_NETS = ("GAPE", "GAPL", "GAPM", "GAPD")
WIRE_NETS = GAP_NETS + ("SEQCK",)


def fail(message):
    print(f"error: seq_timing: {message}")
    sys.exit(1)


def env(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set (run through signoff: signoff sim CONFIG seq_timing)")
    return value


def run(cmd, log, extra_env=None, cwd=ROOT):
    """Run a tool; its output goes to log. A non-zero exit fails the bench."""
    if shutil.which(cmd[0]) is None:
        fail(f"tool {cmd[0]} not found")
    run_env = dict(os.environ, **(extra_env or {}))
    done = subprocess.run(cmd, cwd=cwd, env=run_env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.strip().split("\n")[-5:])
        fail(f"{cmd[0]} exited with {done.returncode} (see {log}):\n{tail}")
    return done.stdout


def figures(text, names, source):
    """The figures "name = number" of a tool's output; every name must be there, once."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                fail(f"{source}: {match[1]} = {match[2]} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{source}: no figure {', '.join(missing)}")
    return found


def fanout():
    """drv counts from cells/bhapre.spice: GAP inputs per gap net, EN inputs per q bit."""
    text = (ROOT / "cells/bhapre.spice").read_text().replace("\n+", " ")
    drvs = [line.split() for line in text.split("\n")
            if line.lower().startswith("x") and line.split()[-1] == "drv"]
    if not drvs:
        fail("no drv instance in cells/bhapre.spice")
    gaps = {}
    ens = {}
    for words in drvs:
        if len(words) != 8:
            fail(f"drv instance not as VDD VSS EN GAP G GB: {' '.join(words)}")
        ens[words[3]] = ens.get(words[3], 0) + 1
        gaps[words[4]] = gaps.get(words[4], 0) + 1
    # the output bridge's second list: the nodes of q[31] .. q[0]
    match = re.search(r"^abrout\s*\[[^\]]*\]\s*\[([^\]]*)\]", text, re.M)
    if not match:
        fail("no output bridge abrout in cells/bhapre.spice")
    nodes = match[1].split()
    if len(nodes) != 32:
        fail(f"abrout carries {len(nodes)} nodes, not 32")
    counts = {31 - k: ens.get(node, 0) for k, node in enumerate(nodes)}
    return {g: gaps.get(g, 0) for g in GAP_NETS}, counts, nodes


def wires():
    """Wire estimates (fF) of the gap nets and SEQCK in cells/bhapre.spice: one capacitor
    to VSS on each, named cw..., until the IP is drawn."""
    text = (ROOT / "cells/bhapre.spice").read_text()
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw") and words[1] in WIRE_NETS:
            match = re.fullmatch(r"([0-9.]+)f", words[3])
            if not match or words[2] != "VSS" or words[1] in found:
                fail(f"wire estimate not as cwNAME NET VSS VALUEf, one a net: {line}")
            found[words[1]] = float(match[1])
    missing = [net for net in WIRE_NETS if net not in found]
    if missing:
        fail(f"no wire estimate on {', '.join(missing)} in cells/bhapre.spice")
    return found


def main():
    corner = env("SIGNOFF_CORNER")
    work = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    pdk = env("PDK_ROOT")
    if corner not in CORNER_LIB:
        fail(f"corner {corner} has no Liberty in CORNER_LIB")
    lib = Path(pdk, LIBDIR, CORNER_LIB[corner])
    for path in (lib, Path(header), Path(netlist)):
        if not path.is_file():
            fail(f"{path} is missing")
    wire_ff = float(os.environ.get("SEQ_WIRE_FF", WIRE_FF))
    print(f"corner {corner}: Liberty {lib.name}, wire {wire_ff} fF an enable")

    # 1. synthesis (mapped with the typical Liberty) and sizing (the slow Liberty, the design's
    #    loads): the same netlist at every corner
    gaps, counts, nodes = fanout()
    mapped = work / "seq_mapped.v"
    run(["yosys", "-q", "-l", str(work / "yosys.log"), "-c", "flow/seq/synth.tcl"],
        work / "yosys.out", {"SEQ_NETLIST": str(mapped)})
    if not mapped.is_file():
        fail("yosys wrote no netlist")
    (work / "seq_size.sdc").write_text(
        "# design edges and loads for flow/seq/size.tcl, by scripts/seq_timing.py\n"
        f"set_input_transition {DESIGN_SLEW_NS} [get_ports {{i[5] i[1] i[0]}}]\n"
        + "\n".join(f"set_load {(max(counts[bit], 1) * DESIGN_EN_FF + WIRE_FF) / 1000:.6f}"
                    f" [get_ports {{q[{bit}]}}]" for bit in range(32)) + "\n")
    synth = work / "seq_synth.v"
    text = run(["openroad", "-no_init", "-exit", "flow/seq/size.tcl"], work / "size.log",
               {"SEQ_LIB": str(Path(pdk, LIBDIR, SIZE_LIB)), "SEQ_NETLIST": str(mapped),
                "SEQ_SIZED": str(synth), "SEQ_SDC": str(work / "seq_size.sdc"),
                "SEQ_TARGET_NS": str(SIZE_TARGET_NS)})
    sized = re.search(r"^sized: (\d+) cells of (\d+) changed$", text, re.M)
    if not sized or not synth.is_file():
        fail("openroad sized no netlist (see size.log)")
    print(f"sizing: {sized[1]} of {sized[2]} cells changed by flow/seq/size.tcl")
    sta_env = {"SEQ_LIB": str(lib), "SEQ_NETLIST": str(synth)}

    # 2. the capacitance the circuit drives on SEQCK, DH and DL
    text = run(["sta", "-no_init", "-exit", "flow/seq/sta.tcl"], work / "sta_caps.log", sta_env)
    caps = figures(text, ["c_seqck_ff", "c_dh_ff", "c_dl_ff"], "sta (caps)")

    # 3. windows, edges and the drv EN capacitance from the transistor circuit
    for gap, n in gaps.items():
        if n == 0:
            fail(f"no drv on {gap} in cells/bhapre.spice")
    wire = wires()
    loads = ["* loads of flow/seq/windows.sp, written by scripts/seq_timing.py",
             f".param c_seqck={caps['c_seqck_ff']:.4f}f c_dh={caps['c_dh_ff']:.4f}f"
             f" c_dl={caps['c_dl_ff']:.4f}f"]
    # each gap net carries its count of drv GAP inputs: one enabled drv (EN = VDD) whose G and
    # GB carry a switch gate's 150 fF, the ORST check's gate (design review R2), and the rest as
    # one drv with EN = 0 and m = count - 1 (as many separate instances (62) made the windows
    # run about ten times longer for the same load, 0.01 ns on the window at tt)
    for gap, n in gaps.items():
        g = gap.lower()
        loads += [f"xo{g} vdd 0 vdd {g} o{g} ob{g} drv", f"co{g} o{g} 0 150f", f"cob{g} ob{g} 0 150f"]
        if n > 1:
            loads.append(f"xl{g} vdd 0 0 {g} l{g} lb{g} drv m={n - 1}")
    loads += [f"cw{net.lower()} {net.lower()} 0 {value:g}f" for net, value in wire.items()]
    (work / "seq_loads.spice").write_text("\n".join(loads) + "\n")
    print("wire estimates: " + ", ".join(f"{net} {value:g} fF" for net, value in wire.items()))
    deck = (ROOT / "flow/seq/windows.sp").read_text()
    for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if f".include {key}\n" not in deck:
            fail(f"flow/seq/windows.sp has no line .include {key}")
        deck = deck.replace(f".include {key}\n", f'.include "{path}"\n')
    (work / "windows.sp").write_text(deck)
    text = run(["ngspice", "-b", "windows.sp"], work / "windows.log", cwd=work)
    if re.search(r"^\s*(error|Error|ERROR)\b", text, re.M):
        fail("ngspice reported an error (see windows.log)")
    sim = figures(text, ["trip_hi_mv", "trip_lo_mv", "seqck_window_ns", "d_window_ns",
                         "seqck_slew_ns", "d_slew_ns", "seqck_lead_ns", "c_en_ff",
                         "orst_after_ns", "orst_before_ns"],
                  "windows.sp")

    # 4. gate-level run of the sequencer's bench on the netlist, every net into a VCD
    cells = Path(pdk, CELL_VERILOG)
    vvp = work / "seq_gl.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "seq_tb", "-s", "seq_vcd",
         "-o", str(vvp), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
         str(synth), "tests/logic/seq_tb.sv", "flow/seq/vcd.sv"], work / "iverilog.log")
    vcd = work / "seq_gl.vcd"
    text = run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], work / "seq_gl.log")
    gl = figures(text, ["seq_failures"], "gate-level seq_tb")
    if gl["seq_failures"] != 0 or not vcd.is_file():
        fail(f"the synthesised netlist fails tests/logic/seq_tb.sv ({gl['seq_failures']:g} failures)")

    # 5. timing and power with the circuit's edges and loads
    loads = []
    for bit in range(32):
        n = max(counts[bit], 1)   # D1H, D1L leave the IP: one drv input stands in
        loads.append(f"set_load {(n * sim['c_en_ff'] + wire_ff) / 1000:.6f} [get_ports {{q[{bit}]}}]"
                     f"   ;# {nodes[31 - bit]}: {counts[bit]} drv")
    slew_seq = sim["seqck_slew_ns"]
    slew_d = sim["d_slew_ns"]
    (work / "seq_corner.sdc").write_text(
        f"# {corner}: edges (20-80 %) and loads from flow/seq/windows.sp, by scripts/seq_timing.py\n"
        f"set_input_transition {slew_seq:.4f} [get_ports {{i[5]}}]\n"
        f"set_input_transition {slew_d:.4f} [get_ports {{i[1] i[0]}}]\n"
        + "\n".join(loads) + "\n")
    sta_env.update({"SEQ_SDC": str(work / "seq_corner.sdc"), "SEQ_VCD": str(vcd)})
    text = run(["sta", "-no_init", "-exit", "flow/seq/sta.tcl"], work / "sta.log", sta_env)
    sta = figures(text, ["seqck_path_ns", "seqck_path_min_ns", "d_path_ns", "power_mw"], "sta")

    print(f"drv EN input {sim['c_en_ff']:.2f} fF; SEQCK {caps['c_seqck_ff']:.1f} fF, "
          f"DH {caps['c_dh_ff']:.1f} fF, DL {caps['c_dl_ff']:.1f} fF of pins; "
          f"edges SEQCK {slew_seq:.3f} ns, DH/DL {slew_d:.3f} ns")
    print(f"trip_hi_mv = {sim['trip_hi_mv']:.3f}")
    print(f"trip_lo_mv = {sim['trip_lo_mv']:.3f}")
    print(f"c_en_ff = {sim['c_en_ff']:.3f}")
    print(f"orst_after_ns = {sim['orst_after_ns']:.4f}")
    print(f"orst_before_ns = {sim['orst_before_ns']:.4f}")
    print(f"seqck_window_ns = {sim['seqck_window_ns']:.4f}")
    print(f"d_window_ns = {sim['d_window_ns']:.4f}")
    print(f"seqck_path_ns = {sta['seqck_path_ns']:.4f}")
    print(f"d_path_ns = {sta['d_path_ns']:.4f}")
    print(f"seqck_slack_ns = {sim['seqck_window_ns'] - sta['seqck_path_ns']:.4f}")
    print(f"d_slack_ns = {sim['d_window_ns'] - sta['d_path_ns']:.4f}")
    # early side: the first enable may move only once every gap signal has risen
    print(f"seqck_early_ns = {sim['seqck_lead_ns'] + sta['seqck_path_min_ns']:.4f}")
    print(f"seq_delay_max_ns = {sta['seqck_path_ns']:.4f}")
    print(f"seq_power_mw = {sta['power_mw']:.5f}")


if __name__ == "__main__":
    main()
