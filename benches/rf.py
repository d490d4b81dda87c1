#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import amplifier, rf  # noqa: E402
from measure.printed import PrintedError, figures  # noqa: E402

GOOLNA = ROOT / "spice" / "goolna.sp"
LOGIC = ROOT / "build" / "rtl" / "sar_ctrl.vvp"
SWEEP = "lin 219 1g 110g"
NOISE = "lin 21 55g 65g 1"
SOURCE = "rsource"
REFERENCE_AMPS = 20e-6

CORE = ROOT / "spice" / "lna_core.sp"

# Vce of the core's first input unit and of its cascode, as (collector, emitter) in goolna_analog
CORE_HBTS = {
    "vce1_v": ("xcore.middle", "xcore.unit_emitter1"),
    "vce2_v": ("collector", "xcore.middle"),
}

# The replica is cut at the latched code, so its upper device's Vce comes from the search.
REPLICA_VCE = "vce_q2r_search_v"


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        sys.exit(f"rf: SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def run_folder():
    """The run's folder, header and netlist, as signoff gives them."""
    return Path(setting("DIR")), setting("HEADER"), setting("NETLIST")


def link_logic(folder):
    """The search's compiled logic in the run folder, under the name that the decks give d_cosim."""
    link = folder / LOGIC.name
    if not link.exists():
        link.symlink_to(LOGIC)


def code_sources(code):
    """The latched code as a .param line and a source on each bit's net at vdd_logic."""
    if code != int(code) or not 0 <= code <= 63:
        sys.exit(f"rf: code {code} is not one of 0 to 63")
    bits = " ".join(f"code{bit}={(int(code) >> bit) & 1}" for bit in range(6))
    return [f".param {bits}", *(f"vcode{bit} code{bit} 0 {{code{bit}*vdd_logic}}" for bit in range(6))]


def flatten(path, seen=()):
    lines = []
    # ngspice lower-cases d_cosim's sim_args, so the search is reached through a link in the
    # run folder, whose relative name survives that, rather than through the project's path
    text = path.read_text().replace("$ROOT/build/rtl/sar_ctrl.vvp", LOGIC.name).replace("$ROOT", str(ROOT))
    for line in text.splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        target = next((place for place in (path.parent / match[1], ROOT / match[1]) if place.is_file()), None)
        if target is None:
            sys.exit(f"rf: {path}: cannot find {match[1]}")
        if target not in seen:
            lines += flatten(target, (*seen, path))
    return lines


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    path = folder / f"{name}.log"
    path.write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|aborted|interrupted", line)]
    if done.returncode or bad:
        sys.exit(f"rf: the {name} deck failed: {(bad or ['exit code %d' % done.returncode])[0]}; see {folder / name}.log")
    return path


def printed(log, names):
    try:
        return figures(log, names)
    except PrintedError as error:
        sys.exit(f"rf: {error}")


def with_lines(path, title, header, netlist, extra):
    """The deck at path, flattened, under title and the run's header and netlist, with extra
    lines ahead of its one .end."""
    body = flatten(path)[1:]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        sys.exit(f"rf: {path} holds {len(ends)} .end lines, not one")
    body[ends[0]:ends[0]] = extra
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])


def calibration(folder, header, netlist, names=(), extra=()):
    """The top bench's figures, the latched code among them, from a run in folder, with extra
    lines ahead of its .end."""
    link_logic(folder)
    text = with_lines(ROOT / "benches" / "top.sp", "rf calibration, as in top", header, netlist, extra)
    found = printed(simulate(folder, "calibration", text), ["code", *names])
    if found["code"] != int(found["code"]) or not 0 <= found["code"] <= 63:
        sys.exit(f"rf: the latched code {found['code']} is not one of 0 to 63")
    found["code"] = int(found["code"])
    return found


def calibrate(folder, header, netlist):
    found = calibration(folder, header, netlist, [REPLICA_VCE])
    return found["code"], found[REPLICA_VCE]


def every_hbt(text):
    """(collector, emitter) in goolna_analog of every npn13G2 of lna_core, replica included, by instance."""
    match = re.search(r"(?ims)^\.subckt\s+lna_core\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        sys.exit(f"rf: {CORE} holds no lna_core")
    ports = match[1].split()

    def net(name):
        return name if name in ports else f"xcore.{name}"

    found = {}
    for line in match[2].splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].lower() == "npn13g2":
            found[fields[0].lower()] = (net(fields[1]), net(fields[3]))
    if not found:
        sys.exit(f"rf: lna_core in {CORE} holds no npn13G2")
    return found


def small_signal_deck(header, netlist, code, temp, circuit=GOOLNA):
    code_lines = code_sources(code)
    probes = []
    for name, (collector, emitter) in CORE_HBTS.items():
        probes.append(f"let {name} = v(xsp.{collector}) - v(xsp.{emitter})")
        probes.append(f'echo "{name} = $&{name}"')
    for instance, (collector, emitter) in every_hbt(CORE.read_text()).items():
        probes.append(f'let vce_{instance} = v(xsp.{collector}) - v(xsp.{emitter})')
        probes.append(f'echo "vce_{instance} = $&vce_{instance}"')
    return "\n".join([
        "rf small signal at the latched code",
        f".include {header}",
        f".include {netlist}",
        f".include {circuit}",
        code_lines[0],
        "",
        "* supplies, reference and the latched code",
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        "* each copy of the circuit takes its own reference",
        f"ireference_sp 0 iref_sp dc {REFERENCE_AMPS:g}",
        "rreference_sp iref_sp 0 10meg",
        f"ireference_noise 0 iref_noise dc {REFERENCE_AMPS:g}",
        "rreference_noise iref_noise 0 10meg",
        *code_lines[1:],
        "vdone done 0 {vdd_logic}",
        "",
        "* two-port for S-parameters",
        "vport1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 p2 0 dc 0 ac 0 portnum 2 z0 50",
        "xsp p1 p2 vdd vdd_logic 0 iref_sp cmp_sp iref_ok_sp code0 code1 code2 code3 code4 code5 done 0 goolna_analog",
        "",
        "* noise: source resistor at 290 K, load without noise",
        "vsource src 0 dc 0 ac 1",
        f"{SOURCE} src nin {amplifier.SOURCE_OHMS:g} dtemp={rf.dtemp_to_t0(temp):.4f}",
        "rload nout 0 50 noisy=0",
        "xnoise nin nout vdd vdd_logic 0 iref_noise cmp_noise iref_ok_noise code0 code1 code2 code3 code4 code5 done 0 goolna_analog",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "let core_ma = -1000*i(l.xsp.xlp.lseries)",
        "let core_noise_ma = -1000*i(l.xnoise.xlp.lseries)",
        'echo "core_ma = $&core_ma"',
        'echo "core_noise_ma = $&core_noise_ma"',
        *probes,
        f"sp {SWEEP}",
        f"wrdata sparam.txt {' '.join(amplifier.SPARAM_VECTORS)}",
        f"noise v(nout) vsource {NOISE}",
        "setplot noise1",
        f"wrdata noise.txt {' '.join(amplifier.noise_vectors(SOURCE))}",
        ".endc",
        ".end",
        "",
    ])


def small_signal_figures(folder, log):
    headroom = printed(log, [*CORE_HBTS])
    every = printed(log, [f"vce_{instance}" for instance in every_hbt(CORE.read_text())])
    current = printed(log, ["core_ma", "core_noise_ma"])
    if abs(current["core_noise_ma"] / current["core_ma"] - 1) > 0.01:
        sys.exit(f"rf: the two copies of the circuit draw {current['core_ma']:.4g} and {current['core_noise_ma']:.4g} mA")
    try:
        # Both copies starve alike when they share one reference, so each is held to its target.
        core_error = amplifier.check_core_current(
            {name: value / 1000 for name, value in current.items()}, REFERENCE_AMPS)
        found = amplifier.read_figures(folder, SOURCE)
        # the running state: done high, so the replica is cut
        found["vce_max_v"] = amplifier.worst_vce(every)
    except rf.MeasureError as error:
        sys.exit(f"rf: {error}")
    return {**found, **headroom, "core_ma": current["core_ma"], "core_error_pct": core_error}


def main():
    folder, header, netlist = run_folder()
    temp = float(setting("TEMP"))
    code, vce_q2r = calibrate(folder, header, netlist)
    log = simulate(folder, "small_signal", small_signal_deck(header, netlist, code, temp))
    found = small_signal_figures(folder, log)
    found["vce_q2r_v"] = vce_q2r
    found["code"] = code
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
