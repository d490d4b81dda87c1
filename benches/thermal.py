#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.printed import PrintedError, figures  # noqa: E402

FLOORPLAN = ROOT / "layout" / "lna_core.tcl"
GOOLNA = ROOT / "spice" / "goolna.sp"

# silicon at 300 K, and the power law of its fall with temperature
SILICON_W_PER_M_K = 148.0
SILICON_EXPONENT = 1.3

# the kit's rth of one npn13G2 unit (Nx = 1): 3.26e3 (4 / Nx)^0.9 K/W
UNIT_RTH = 3.26e3 * 4 ** 0.9

# the design notes' hand estimate of the core's step from cooling at the cut
HAND_ESTIMATE_PCT = -0.21

REFERENCE_AMPS = 20e-6
CUT_NS = 1000.0
STOP_NS = 5000.0
BEFORE_NS = (600.0, 1000.0)
AFTER_NS = (4000.0, 5000.0)
EARLIER_NS = (3000.0, 4000.0)

# Gmin stepping takes the sensed currents far past any real value, where their product
# overflows, so each factor of a unit's power is bounded well outside its working range.
VOLTS = 5.0
AMPS = 0.1

HBT = re.compile(r"^(xq\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\s+nx=1\s*(\$.*)?$", re.I)


class ThermalError(Exception):
    pass


def tcl_value(text, name):
    match = re.search(rf"(?m)^set {name} (\{{[^}}]*\}}|\S+)", text)
    if not match:
        raise ThermalError(f"the floorplan sets no {name}")
    return match[1].strip("{}")


def floorplan(text):
    """Slots of the unit row and the two pitches, in um, as layout/lna_core.tcl sets them."""
    slots = tcl_value(text, "slots").split()
    if not slots or set(slots) - {"core", "replica"}:
        raise ThermalError(f"the slots are not core and replica units: {slots}")
    try:
        unit_pitch = float(tcl_value(text, "unit_pitch"))
        row_pitch = float(tcl_value(text, "row_pitch"))
    except ValueError as error:
        raise ThermalError(f"a pitch is not a number ({error})") from None
    if not (unit_pitch > 0 and row_pitch > 0):
        raise ThermalError("a pitch is not positive")
    return slots, unit_pitch, row_pitch


def positions(slots, unit_pitch, row_pitch):
    """Centre of every HBT unit of lna_core by its instance name, in um.

    Q1 units stand in the slots, each core Q2 over a pair of core slots and each Q2r over its
    Q1r, as the floorplan draws them.
    """
    core = [k for k, slot in enumerate(slots) if slot == "core"]
    replica = [k for k, slot in enumerate(slots) if slot == "replica"]
    if len(core) % 2:
        raise ThermalError(f"{len(core)} core slots do not pair up")
    found = {}
    for unit, k in enumerate(core, 1):
        found[f"xq1_{unit}"] = (k * unit_pitch, 0.0)
    for unit in range(len(core) // 2):
        left, right = core[2 * unit], core[2 * unit + 1]
        found[f"xq2_{unit + 1}"] = ((left + right) / 2 * unit_pitch, row_pitch)
    for unit, k in enumerate(replica, 1):
        found[f"xq1r_{unit}"] = (k * unit_pitch, 0.0)
        found[f"xq2r_{unit}"] = (k * unit_pitch, row_pitch)
    return found


def silicon_conductivity(temp_c):
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ThermalError(f"{temp_c} C is below absolute zero")
    return SILICON_W_PER_M_K * (300.0 / kelvin) ** SILICON_EXPONENT


def mutual_resistance(distance_um, conductivity):
    """Rise at distance r from a point source of heat on the surface of a half-space whose
    surface loses no heat, per watt: 1 / (2 pi k r), twice the full-space value through the
    image source."""
    if not (distance_um > 0 and conductivity > 0):
        raise ThermalError("the distance and the conductivity must be positive")
    return 1.0 / (2 * math.pi * conductivity * distance_um * 1e-6)


def coupling(places, conductivity):
    names = sorted(places)
    return {(heated, source): mutual_resistance(math.dist(places[heated], places[source]), conductivity)
            for heated in names for source in names if heated != source}


def bounded(expression, limit):
    return f"min(max({expression}, -{limit:g}), {limit:g})"


def thermal_core(netlist, places, resistances):
    """lna_core from netlist with every HBT unit as npn13G2_5t, its power sensed, and heat
    from every other unit put into its thermal node."""
    match = re.search(r"(?ims)^\.subckt\s+lna_core\b.*?^\.ends\b[^\n]*\n?", netlist)
    if not match:
        raise ThermalError("the netlist holds no lna_core")
    lines, seen = [], set()
    for line in match[0].splitlines():
        unit = HBT.match(line.strip())
        if not unit:
            if line.lower().startswith(".ends"):
                break
            lines.append(line)
            continue
        name, collector, base, emitter, substrate = unit.groups()[:5]
        name = name.lower()
        if name not in places:
            raise ThermalError(f"{name} has no slot in the floorplan")
        seen.add(name)
        tag = name[1:]
        lines += [
            f"vc_{tag} {collector} c_{tag} 0",
            f"vb_{tag} {base} b_{tag} 0",
            f"{name} c_{tag} b_{tag} {emitter} {substrate} t_{tag} npn13G2_5t Nx=1",
            f"bp_{tag} p_{tag} 0 v = {bounded(f'v({collector}) - v({emitter})', VOLTS)} * {bounded(f'i(vc_{tag})', AMPS)}"
            f" + {bounded(f'v({base}) - v({emitter})', VOLTS)} * {bounded(f'i(vb_{tag})', AMPS)}",
        ]
    if seen != set(places):
        raise ThermalError(f"units of the floorplan missing from lna_core: {sorted(set(places) - seen)}")

    # The kit's unit already heats itself through rth and cth, so the others' heat enters its
    # thermal node as a current that rth turns into their rise at this unit.
    lines.append("* heat from the other units")
    for heated in sorted(places):
        terms = " + ".join(f"{resistances[heated, source]:.6g} * v(p_{source[1:]})"
                           for source in sorted(places) if source != heated)
        lines.append(f"bheat_{heated[1:]} 0 t_{heated[1:]} i = {{coupling}} * ({terms}) / {UNIT_RTH:.6g}")
    lines.append(".ends lna_core")
    return netlist[:match.start()] + "\n".join(lines) + "\n" + netlist[match.end():]


def instance(circuit_text):
    """goolna_analog's instance, each port on the bench's net of that name."""
    match = re.search(r"(?im)^\.subckt\s+goolna_analog\s+([^\n]*)", circuit_text)
    if not match:
        raise ThermalError("spice/goolna.sp holds no goolna_analog")
    nets = {"vss": "0", "sleep": "0", "standby": "0"}
    known = {"rf_in", "rf_out", "vdd", "vdd_logic", "iref", "cmp", "iref_ok", "done", *(f"code{bit}" for bit in range(6))}
    ports = match[1].split()
    unknown = [port for port in ports if port not in known and port not in nets]
    if unknown:
        raise ThermalError(f"goolna_analog has ports the bench does not drive: {unknown}")
    return "xlna " + " ".join(nets.get(port, port) for port in ports) + " goolna_analog"


def common(header, cells, circuit_text, coupled):
    return [
        f".include {header}",
        f".include {cells}",
        f".include {GOOLNA}",
        f".param coupling={1 if coupled else 0}",
        "",
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        f"ireference 0 iref dc {REFERENCE_AMPS:g}",
        "rreference iref 0 10meg",
        "rsource rf_in 0 50",
        "rload rf_out 0 50",
        instance(circuit_text),
    ]


def search_deck(header, cells, circuit_text, vdd_logic):
    """The search of sar_ctrl on operating points, done low, units uncoupled."""
    steps = []
    for bit in reversed(range(6)):
        steps += [
            f"alter vcode{bit} dc = {vdd_logic:g}",
            "op",
            f"if v(cmp) gt {vdd_logic / 2:g}",
            f"  alter vcode{bit} dc = 0",
            "end",
            "destroy all",
        ]
    return "\n".join([
        "thermal: the search on operating points, done low",
        *common(header, cells, circuit_text, False),
        *[f"vcode{bit} code{bit} 0 0" for bit in range(6)],
        "vdone done 0 0",
        "",
        ".control",
        "set num_threads=1",
        *steps,
        "op",
        *[f'echo "code{bit}_v = $&v(code{bit})"' for bit in range(6)],
        ".endc",
        ".end",
        "",
    ])


def cut_deck(header, cells, circuit_text, vdd_logic, code, coupled, places):
    thermal = " ".join(f"v(xlna.xcore.t_{name[1:]})" for name in sorted(places))
    core_units = [name[1:] for name in sorted(places) if re.fullmatch(r"xq1_\d+", name)]
    core_rise = " + ".join(f"v(xlna.xcore.t_{tag})" for tag in core_units)
    return "\n".join([
        f"thermal: the cut at code {code}, units {'coupled' if coupled else 'uncoupled'}",
        *common(header, cells, circuit_text, coupled),
        *[f"vcode{bit} code{bit} 0 {vdd_logic * ((code >> bit) & 1):g}" for bit in range(6)],
        f"vdone done_source 0 pwl(0 0 {CUT_NS:g}n 0 {CUT_NS + 1:g}n {vdd_logic:g})",
        "rdone done_source done 1k",
        "",
        f".save l.xlna.xlp.lseries#branch {thermal} v(xlna.xcore.p_q1_1)",
        f".tran 10n {STOP_NS:g}n",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let core = l.xlna.xlp.lseries#branch",
        f"let core_rise = ({core_rise}) / {len(core_units)}",
        *[f"meas tran {name} avg {vector} from={start:g}n to={stop:g}n" for name, vector, (start, stop) in (
            ("lp_before", "core", BEFORE_NS), ("lp_after", "core", AFTER_NS), ("lp_earlier", "core", EARLIER_NS),
            ("core_rise_before", "core_rise", BEFORE_NS), ("core_rise_after", "core_rise", AFTER_NS),
            ("q1_1_rise_before", "v(xlna.xcore.t_q1_1)", BEFORE_NS),
            ("q1_1_power_before", "v(xlna.xcore.p_q1_1)", BEFORE_NS))],
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in log.read_text().splitlines()
           if re.search(r"^\s*(error|fatal)|error:|timestep too small|aborted|interrupted|failed", line, re.I)]
    if done.returncode or bad:
        raise ThermalError(f"the {name} deck failed: {(bad or ['exit code %d' % done.returncode])[0]}; see {log}")
    return log


def latched_code(log, vdd_logic):
    levels = figures(log, [f"code{bit}_v" for bit in range(6)])
    code = 0
    for bit in range(6):
        level = levels[f"code{bit}_v"]
        if min(abs(level), abs(level - vdd_logic)) > 1e-3:
            raise ThermalError(f"code{bit} sits at {level:g} V, on neither rail")
        code |= (level > vdd_logic / 2) << bit
    return code


def cut_step_pct(before, after):
    """Change of the core current at the cut, in % of the current before it."""
    if before == 0 or not (math.isfinite(before) and math.isfinite(after)):
        raise ThermalError("the core current before the cut is zero or not finite")
    return 100 * (after / before - 1)


def sensitivity(step_pct, cooling_k):
    """Core current change per kelvin of warming of its Q1 units, from a step on cooling."""
    if not cooling_k > 0:
        raise ThermalError(f"the core's units cool by {cooling_k:.3g} K at the cut, not a positive amount")
    return -step_pct / cooling_k


def settled(found, limit_pct=0.01):
    drift = abs(cut_step_pct(found["lp_earlier"], found["lp_after"]))
    if drift > limit_pct:
        raise ThermalError(f"the core current still moves by {drift:.3g} % a microsecond after the cut")


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise ThermalError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def main():
    folder = Path(setting("DIR")).resolve()
    header, netlist = setting("HEADER"), Path(setting("NETLIST"))
    temp, vdd_logic = float(setting("TEMP")), float(setting("VDD_LOGIC"))

    slots, unit_pitch, row_pitch = floorplan(FLOORPLAN.read_text())
    places = positions(slots, unit_pitch, row_pitch)
    conductivity = silicon_conductivity(temp)
    resistances = coupling(places, conductivity)
    cells = folder / "cells_thermal.spice"
    cells.write_text(thermal_core(netlist.read_text(), places, resistances))
    circuit_text = GOOLNA.read_text()

    code = latched_code(simulate(folder, "search", search_deck(header, cells, circuit_text, vdd_logic)), vdd_logic)
    names = ["lp_before", "lp_after", "lp_earlier", "core_rise_before", "core_rise_after",
             "q1_1_rise_before", "q1_1_power_before"]
    runs = {}
    for coupled in (False, True):
        label = "coupled" if coupled else "uncoupled"
        runs[label] = figures(simulate(folder, f"cut_{label}", cut_deck(
            header, cells, circuit_text, vdd_logic, code, coupled, places)), names)
        settled(runs[label])

    # the uncoupled unit must heat itself by exactly the kit's rth, or the injected heat is mis-scaled
    own = runs["uncoupled"]["q1_1_rise_before"] / runs["uncoupled"]["q1_1_power_before"]
    if abs(own / UNIT_RTH - 1) > 0.01:
        raise ThermalError(f"a unit rises by {own:.4g} K/W on its own power, not the kit's {UNIT_RTH:.4g}")

    step = {label: cut_step_pct(found["lp_before"], found["lp_after"]) for label, found in runs.items()}
    pitch = mutual_resistance(unit_pitch, conductivity)
    cooling = runs["coupled"]["core_rise_before"] - runs["coupled"]["core_rise_after"]
    results = {
        "code": code,
        "silicon_w_per_m_k": conductivity,
        "mutual_at_pitch_k_per_mw": pitch / 1e3,
        "unit_rth_k_per_mw": own / 1e3,
        "core_ma": -1e3 * runs["coupled"]["lp_before"],
        "cut_step_uncoupled_pct": step["uncoupled"],
        "cut_step_coupled_pct": step["coupled"],
        "thermal_step_pct": step["coupled"] - step["uncoupled"],
        "core_pct_per_kelvin": sensitivity(step["coupled"] - step["uncoupled"], cooling),
        "hand_estimate_pct": HAND_ESTIMATE_PCT,
        "core_cooling_k": cooling,
        "core_rise_before_k": runs["coupled"]["core_rise_before"],
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ThermalError, PrintedError) as error:
        sys.exit(f"thermal: {error}")
