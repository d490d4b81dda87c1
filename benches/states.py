#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rf as rf_bench  # noqa: E402

GOOLNA = ROOT / "spice" / "goolna.sp"
BLOCKS = {"lna_core": ROOT / "spice" / "lna_core.sp", "bias_dac": ROOT / "spice" / "bias_dac.sp",
          "comparator": ROOT / "spice" / "comparator.sp"}
INSTANCE = "xg"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT_MODELS = ("npn13g2",)
MOS_LIMIT_V = 1.32
VCE_LIMIT_V = 1.0
REFERENCE_AMPS = 20e-6
LOGIC_VOLTS = "{vdd_logic}"

# each state: its window of the transient in us, and what it holds at its operating point
STATES = {
    "searching": (1.0, 5.0),
    "cut": (6.0, 15.0),
    "standby": (16.0, 35.0),
    "iref_zero": (41.0, 60.0),
}
STOP_US = 60.0


class StatesError(Exception):
    pass


def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist, by name."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        found[match[1].lower()] = (match[2].split(), match[3].splitlines())
    return found


def instances(lines):
    """Instance name, nodes and model of every x line, continuation lines joined."""
    joined = []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    found = []
    for line in joined:
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0].lower().startswith("x") and len(fields) >= 3:
            found.append((fields[0].lower(), fields[1:-1], fields[-1].lower()))
    return found


def devices(goolna_text, blocks):
    """Every MOS as (name, [d, g, s, b]) and every HBT as (name, [c, b, e]), on nets of the deck."""
    top = subcircuits(goolna_text)
    if "goolna_analog" not in top:
        raise StatesError("spice/goolna.sp holds no goolna_analog")
    analog_ports, analog_lines = top["goolna_analog"]

    def analog_net(net):
        if net.lower() == "vss":
            return "0"
        return net if net in analog_ports else f"{INSTANCE}.{net}"

    mos, hbts = [], []
    for block_instance, nodes, block in instances(analog_lines):
        if block not in blocks:
            continue
        cells = subcircuits(blocks[block])
        if block not in cells:
            raise StatesError(f"no .subckt {block} in its netlist")
        ports, lines = cells[block]
        if len(ports) != len(nodes):
            raise StatesError(f"{block_instance} gives {len(nodes)} nets to the {len(ports)} ports of {block}")
        outer = dict(zip(ports, nodes))

        def net(name):
            if name in outer:
                return analog_net(outer[name])
            return f"{INSTANCE}.{block_instance}.{name}"

        for name, terminals, model in instances(lines):
            where = f"{block_instance}.{name}"
            if model in MOS_MODELS:
                if len(terminals) != 4:
                    raise StatesError(f"{where} has {len(terminals)} terminals, not 4")
                mos.append((where, [net(terminal) for terminal in terminals]))
            elif model in HBT_MODELS:
                hbts.append((where, [net(terminal) for terminal in terminals[:3]]))
    if not mos or not hbts:
        raise StatesError(f"found {len(mos)} MOS and {len(hbts)} HBTs in goolna_analog")
    return mos, hbts


def vector(net):
    return "0" if net == "0" else f"v({net})"


# channel and gate oxide, as (drain, gate, source, bulk) indices, and the junctions to the bulk
CHANNEL_PAIRS = ((0, 2), (1, 2), (1, 0), (1, 3))
JUNCTION_PAIRS = ((0, 3), (2, 3))


def worst_mos(mos, voltages, pairs=CHANNEL_PAIRS):
    """Largest voltage, over the samples, across any of the pairs of terminals of each MOS."""
    worst = {}
    for name, terminals in mos:
        rows = [voltages(net) for net in terminals]
        worst[name] = max(float(np.abs(rows[first] - rows[second]).max()) for first, second in pairs)
    return worst


def worst_vce(hbts, voltages):
    """Highest collector-emitter voltage, over the samples, of each HBT."""
    return {name: float((voltages(collector) - voltages(emitter)).max()) for name, (collector, _, emitter) in hbts}


def table(path):
    """Columns of a wrdata file with vector names, by name."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if len(lines) < 2:
        raise StatesError(f"{path}: no data")
    names = lines[0].split()
    data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    if data.shape[1] != len(names):
        raise StatesError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def reader(columns):
    def voltages(net):
        if net == "0":
            return np.zeros(len(next(iter(columns.values()))))
        key = f"v({net})".lower()
        if key not in columns:
            raise StatesError(f"{key} was not written")
        return columns[key]
    return voltages


def deck(header, netlist, nets):
    saved = " ".join(sorted({vector(net) for net in nets if net != "0"}))
    writes = []
    for index, state in enumerate(STATES, start=1):
        writes += [f"alterparam hold = {index}", "reset", "op", f"wrdata op_{state}.txt {saved}"]
    logic = LOGIC_VOLTS
    return "\n".join([
        "goolna states: each off state and the search, from a transient and at its operating point",
        f".include {header}",
        f".include {netlist}",
        f".include {GOOLNA}",
        ".param code=32 hold=0",
        "",
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        "",
        "* the trial code during the search, then the code it latches",
        *[f"vcode{bit} code{bit}_source 0 pwl(0 {{{logic}*{(32 >> bit) & 1}}} 5u {{{logic}*{(32 >> bit) & 1}}} "
          f"5.01u {{{logic}*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}} 40u "
          f"{{{logic}*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}} 40.01u {{{logic}*{(32 >> bit) & 1}}})"
          for bit in range(6)],
        *[f"rcode{bit} code{bit}_held code{bit} 1k" for bit in range(6)],
        *[f"vcode{bit}_hold code{bit}_held code{bit}_source "
          f"dc {{(hold == 2 || hold == 3) ? {logic}*(floor(code/{1 << bit})-2*floor(code/{2 << bit})) - "
          f"{logic}*{(32 >> bit) & 1} : 0}}" for bit in range(6)],
        "",
        "* done rises at 5 us and falls with iref at 40 us; sleep from 15 us to 35 us",
        f"vdone done_source 0 pwl(0 0 5u 0 5.0001u {{{logic}}} 40u {{{logic}}} 40.0001u 0)",
        f"vdone_hold done_held done_source dc {{(hold == 2 || hold == 3) ? {logic} : 0}}",
        "rdone done_held done 1k",
        f"vsleep sleep_source 0 pwl(0 0 15u 0 15.0001u {{{logic}}} 35u {{{logic}}} 35.0001u 0)",
        f"vsleep_hold sleep_held sleep_source dc {{hold == 3 ? {logic} : 0}}",
        "rsleep sleep_held sleep 1k",
        f"ireference 0 iref pwl(0 {REFERENCE_AMPS:g} 40u {REFERENCE_AMPS:g} 40.1u 0)",
        f"ireference_hold iref 0 dc {{hold == 4 ? {REFERENCE_AMPS:g} : 0}}",
        "riref iref 0 10meg",
        "",
        "rsource rf_in 0 50",
        "rload rf_out 0 50",
        f"{INSTANCE} rf_in rf_out vdd vdd_logic 0 iref cmp iref_ok code0 code1 code2 code3 code4 code5 done "
        "sleep goolna_analog",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {saved} @n.{INSTANCE}.xdac.xrs.nsg13_lv_pmos[ids]",
        f"tran 10n {STOP_US:g}u",
        f"wrdata transient.txt {saved}",
        f"meas tran feed_leak_a avg @n.{INSTANCE}.xdac.xrs.nsg13_lv_pmos[ids] from=10u to=15u",
        "let feed_leak_na = 1e9*abs(feed_leak_a)",
        'echo "feed_leak_na = $&feed_leak_na"',
        *writes,
        ".endc",
        ".end",
        "",
    ])


def main():
    folder, header, netlist = rf_bench.run_folder()
    try:
        mos, hbts = devices(GOOLNA.read_text(), {name: path.read_text() for name, path in BLOCKS.items()})
        nets = {net for _, terminals in mos + hbts for net in terminals}
        code = rf_bench.calibrate(folder, header, netlist)[0]
        text = deck(header, netlist, nets).replace(".param code=32 hold=0", f".param code={code} hold=0")
        log = rf_bench.simulate(folder, "states", text)
        transient = table(folder / "transient.txt")
        time = transient["time"] * 1e6
        figures = {"code": code}
        for state, (start, stop) in STATES.items():
            inside = (time >= start) & (time <= stop)
            if inside.sum() < 10:
                raise StatesError(f"the transient has {inside.sum()} samples in the {state} window")
            window = {name: column[inside] for name, column in transient.items()}
            held = table(folder / f"op_{state}.txt")
            worst = {}
            for source in (window, held):
                for kind, found in (("mos", worst_mos(mos, reader(source))),
                                    ("junction", worst_mos(mos, reader(source), JUNCTION_PAIRS)),
                                    ("vce", worst_vce(hbts, reader(source)))):
                    for name, value in found.items():
                        worst[kind, name] = max(value, worst.get((kind, name), -np.inf))
            for kind, limit in (("mos", MOS_LIMIT_V), ("junction", None), ("vce", VCE_LIMIT_V)):
                name, value = max(((name, value) for (which, name), value in worst.items() if which == kind),
                                  key=lambda item: item[1])
                bound = f"limit {limit:g} V" if limit else "no limit"
                print(f"{state}: greatest {kind} {value:.4f} V at {name}, {bound}")
                figures[f"{kind}_{state}_v"] = value
    except (StatesError, ValueError) as error:
        sys.exit(f"states: {error}")
    for kind in ("mos", "vce"):
        figures[f"{kind}_max_v"] = max(value for name, value in figures.items() if name.startswith(f"{kind}_"))
    leak = rf_bench.printed(log, ["feed_leak_na"])
    figures["feed_leak_na"] = leak["feed_leak_na"]
    # Voltages are printed to 0.1 mV, below the simulator's tolerance on a 1.32 V rail.
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
