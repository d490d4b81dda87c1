#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rf as rf_bench  # noqa: E402
from measure.wake import WakeError, wake_time  # noqa: E402

DECK = ROOT / "benches" / "wake.sp"

# Standby falls at 17 us, between clock edges, and sar_ctrl's register takes the third edge after
# it, so sleep falls near EDGE_S. The bench measures the edge and reads every burst from it.
EDGE_S = 17.1125e-6
REFERENCE_S = 13.5e-6
STANDBY_WINDOW_S = (16.5e-6, 17.0e-6)
CODE_WINDOW_S = (12.5e-6, 13.5e-6)
OFFSETS_NS = [0, 10, 20, 30, 35, 40, 45, 50, 60, 75, 100, 150, 200, 300]
SETTLED_NS = 10000
BURST_NS = 2.0
REFERENCE_AMPS = 20e-6


def bursts():
    """Start of every burst in seconds, by name."""
    starts = {"reference": REFERENCE_S}
    starts.update({f"{offset}ns": EDGE_S + offset * 1e-9 for offset in OFFSETS_NS})
    starts["settled"] = EDGE_S + SETTLED_NS * 1e-9
    return starts


def gate(starts):
    points = ["0 0"]
    for start in sorted(starts.values()):
        end = start + BURST_NS * 1e-9
        points += [f"{start:.6e} 0", f"{start + 10e-12:.6e} 1", f"{end:.6e} 1", f"{end + 10e-12:.6e} 0"]
    return "vgate gate 0 pwl(" + " ".join(points) + ")"


def transient_deck(header, netlist):
    starts = bursts()
    body = rf_bench.flatten(DECK)[1:]
    measures = []
    for name, start in starts.items():
        read = (start + (BURST_NS - 1.0) * 1e-9, start + BURST_NS * 1e-9)
        measures += [f"meas tran rms_{name} rms v(rf_out) from={read[0]:.6e} to={read[1]:.6e}",
                     f"let gain_{name}_db = 20*log10(2*rms_{name}/(rf_amplitude/sqrt(2)))",
                     f'echo "gain_{name}_db = $&gain_{name}_db"']
    bits = [f"meas tran code{bit}_level avg v(code{bit}) from={CODE_WINDOW_S[0]:g} to={CODE_WINDOW_S[1]:g}"
            for bit in range(6)]
    stop = max(starts.values()) + (BURST_NS + 0.01) * 1e-9
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        sys.exit(f"wake: {DECK} holds {len(ends)} .end lines, not one")
    control = [
        gate(starts),
        ".control",
        "set num_threads=1",
        f"tran 5n {stop:.6e}",
        "let rf_amplitude = 2*sqrt(2*50*1e-7)",
        "meas tran logic_v avg v(vdd_logic) from=12.5u to=13.5u",
        "let half = logic_v/2",
        "meas tran done_rise when v(done)=$&half rise=1",
        f"meas tran sleep_fall when v(xgoolna.sleep)=$&half fall=1 from={EDGE_S - 50e-9:.6e}",
        'echo "sleep_fall_s = $&sleep_fall"',
        *bits,
        "let code = " + " + ".join(f"{1 << bit}*(code{bit}_level gt half)" for bit in range(6)),
        'echo "code = $&code"',
        f"meas tran late_vdd_a avg i(vvdd) from={STANDBY_WINDOW_S[0]:g} to={STANDBY_WINDOW_S[1]:g}",
        f"meas tran late_vdd_v avg v(vdd) from={STANDBY_WINDOW_S[0]:g} to={STANDBY_WINDOW_S[1]:g}",
        "let standby_late_uw = -1e6*late_vdd_v*late_vdd_a",
        'echo "standby_late_uw = $&standby_late_uw"',
        *measures,
        ".endc",
    ]
    body[ends[0]:ends[0]] = control
    return "\n".join(["goolna wake", f".include {header}", f".include {netlist}", *body, ""])


def standby_deck(header, netlist, code):
    """goolna_analog at the latched code with done and sleep high, at its operating point."""
    bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(6))
    return "\n".join([
        "goolna standby operating point at the latched code",
        f".include {header}",
        f".include {netlist}",
        f".include {rf_bench.GOOLNA}",
        f".param {bits}",
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        f"ireference 0 iref dc {REFERENCE_AMPS:g}",
        "rreference iref 0 10meg",
        *[f"vcode{bit} code{bit} 0 {{code{bit}*vdd_logic}}" for bit in range(6)],
        "vdone done 0 {vdd_logic}",
        "vsleep sleep 0 {vdd_logic}",
        "rsource rf_in 0 50",
        "rload rf_out 0 50",
        "xsb rf_in rf_out vdd vdd_logic 0 iref cmp iref_ok code0 code1 code2 code3 code4 code5 done sleep "
        "goolna_analog",
        ".control",
        "set num_threads=1",
        "op",
        "let standby_vdd_uw = -1e6*v(vdd)*i(vsupply)",
        "let standby_logic_uw = -1e6*v(vdd_logic)*i(vlogic)",
        "let standby_power_uw = standby_vdd_uw + standby_logic_uw",
        "let standby_core_ua = -1e6*i(l.xsb.xlp.lseries)",
        *[f'echo "{name} = $&{name}"' for name in ("standby_vdd_uw", "standby_logic_uw", "standby_power_uw",
                                                   "standby_core_ua")],
        ".endc",
        ".end",
        "",
    ])


def main():
    folder = Path(rf_bench.setting("DIR"))
    header, netlist = rf_bench.setting("HEADER"), rf_bench.setting("NETLIST")
    link = folder / rf_bench.LOGIC.name
    if not link.exists():
        link.symlink_to(rf_bench.LOGIC)

    names = [f"gain_{name}_db" for name in bursts()]
    found = rf_bench.printed(rf_bench.simulate(folder, "wake", transient_deck(header, netlist)),
                             ["code", "sleep_fall_s", "standby_late_uw", *names])
    code = found["code"]
    if code != int(code) or not 0 <= code <= 63:
        sys.exit(f"wake: the latched code {code} is not one of 0 to 63")
    lag_ns = (found["sleep_fall_s"] - EDGE_S) * 1e9
    if not 0 <= lag_ns < 5:
        sys.exit(f"wake: sleep fell {lag_ns:.3g} ns from its expected edge, so the bursts miss their times")
    try:
        wake = wake_time([offset + BURST_NS - lag_ns for offset in OFFSETS_NS],
                         [found[f"gain_{offset}ns_db"] for offset in OFFSETS_NS], found["gain_settled_db"])
    except WakeError as error:
        sys.exit(f"wake: {error}")

    standby = rf_bench.printed(rf_bench.simulate(folder, "standby", standby_deck(header, netlist, int(code))),
                               ["standby_vdd_uw", "standby_logic_uw", "standby_power_uw", "standby_core_ua"])
    figures = {"code": int(code), "wake_ns": wake, "lag_ns": lag_ns,
               "return_error_db": found["gain_settled_db"] - found["gain_reference_db"],
               "standby_late_uw": found["standby_late_uw"], **standby}
    for offset in OFFSETS_NS:
        figures[f"gain_{offset}ns_db"] = found[f"gain_{offset}ns_db"]
    figures["gain_settled_db"] = found["gain_settled_db"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
