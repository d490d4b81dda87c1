#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rf as rf_bench  # noqa: E402
from measure.wake import WakeError, wake_time  # noqa: E402

DECK = ROOT / "benches" / "wake.sp"

# The search deck: the search latches near 10.9 us. Standby rises at 12 us and falls at 13.014 us,
# 1 ns after a clock edge, so its first synchroniser stage misses it by nearly a whole cycle, the
# slowest phase, and sleep falls at the second edge after, near EDGE_S. The deck measures both
# edges, and the time between them is the wake's latency.
STANDBY_FALL_S = 13.014e-6
EDGE_S = 13.1125e-6
CODE_WINDOW_S = (11.2e-6, 11.9e-6)
SEARCH_STOP_S = 13.3e-6

# The wake deck: goolna_analog at the latched code starts from its operating point in standby,
# which a standby of any length approaches, and sleep falls at SLEEP_FALL_NS as sar_ctrl's bridge
# drives it. Each burst starts OFFSETS_NS after the middle of that fall. A second run with sleep
# low throughout gives the settled gain from its first burst.
SLEEP_FALL_NS = 10.0
BRIDGE_FALL_NS = 0.1
OFFSETS_NS = [0, 20, 30, 35, 40, 45, 50, 60, 75, 100, 200]
# The output settles within 0.1 ns of a burst's start (a 2 ns burst read over each quarter of a
# nanosecond agreed within 0.01 dB), so each burst lasts 0.5 ns and is read over its second half.
BURST_NS = 0.5
REFERENCE_AMPS = 20e-6


def burst_start_ns(offset):
    return SLEEP_FALL_NS + BRIDGE_FALL_NS / 2 + offset


def after_sleep():
    """Time of each burst's reading after sleep falls, in ns: the burst's end, so a wake read
    from them is bounded from above."""
    return [offset + BURST_NS for offset in OFFSETS_NS]


def gate():
    points = ["0 0"]
    for offset in OFFSETS_NS:
        start = burst_start_ns(offset)
        end = start + BURST_NS
        points += [f"{start:.4f}n 0", f"{start + 0.01:.4f}n 1", f"{end:.4f}n 1", f"{end + 0.01:.4f}n 0"]
    return "vgate gate 0 pwl(" + " ".join(points) + ")"


def search_deck(header, netlist):
    bits = [f"meas tran code{bit}_level avg v(code{bit}) from={CODE_WINDOW_S[0]:g} to={CODE_WINDOW_S[1]:g}"
            for bit in range(6)]
    control = [
        ".control",
        "set num_threads=1",
        f"tran 5n {SEARCH_STOP_S:.6e}",
        f"meas tran logic_v avg v(vdd_logic) from={CODE_WINDOW_S[0]:g} to={CODE_WINDOW_S[1]:g}",
        "let half = logic_v/2",
        "meas tran done_rise when v(done)=$&half rise=1",
        'echo "done_rise_s = $&done_rise"',
        f"meas tran standby_fall when v(standby)=$&half fall=1 from={STANDBY_FALL_S - 50e-9:.6e}",
        'echo "standby_fall_s = $&standby_fall"',
        f"meas tran sleep_fall when v(xgoolna.sleep)=$&half fall=1 from={STANDBY_FALL_S - 50e-9:.6e}",
        'echo "sleep_fall_s = $&sleep_fall"',
        *bits,
        "let code = " + " + ".join(f"{1 << bit}*(code{bit}_level gt half)" for bit in range(6)),
        'echo "code = $&code"',
        ".endc",
    ]
    return rf_bench.with_lines(DECK, "goolna wake: the search and a standby through sar_ctrl", header, netlist,
                               control)


def wake_deck(header, netlist, code):
    """goolna_analog at the latched code with done high: the standby operating point and its
    power, then the wake after sleep falls, then the settled gain with sleep low throughout."""
    code_lines = rf_bench.code_sources(code)
    fall = f"{SLEEP_FALL_NS:g}n {{settled ? 0 : vdd_logic}} {SLEEP_FALL_NS + BRIDGE_FALL_NS:g}n 0"
    stop_ns = burst_start_ns(OFFSETS_NS[-1]) + BURST_NS + 0.1
    measures = []
    for offset in OFFSETS_NS:
        start = burst_start_ns(offset)
        measures += [f"meas tran rms_{offset} rms v(rf_out) from={start + BURST_NS / 2:.4f}n to={start + BURST_NS:.4f}n",
                     f"let gain_{offset}ns_db = 20*log10(2*rms_{offset}/(rf_amplitude/sqrt(2)))",
                     f'echo "gain_{offset}ns_db = $&gain_{offset}ns_db"']
    first = burst_start_ns(OFFSETS_NS[0])
    return "\n".join([
        "goolna wake from standby at the latched code",
        f".include {header}",
        f".include {netlist}",
        f".include {rf_bench.GOOLNA}",
        code_lines[0],
        ".param settled=0",
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        f"ireference 0 iref dc {REFERENCE_AMPS:g}",
        "rreference iref 0 10meg",
        *code_lines[1:],
        "vdone done 0 {vdd_logic}",
        f"vsleep sleep 0 pwl(0 {{settled ? 0 : vdd_logic}} {fall})",
        "",
        "* -40 dBm available from the 50 ohm source, in bursts, as the Norton current of 50 ohm",
        ".param rf_amplitude={2*sqrt(2*50*1e-7)}",
        "rsource rf_in 0 50",
        "brf 0 rf_in i = v(gate)*{rf_amplitude/50}*sin(2*pi*60e9*time)",
        gate(),
        "rload rf_out 0 50",
        "xsb rf_in rf_out vdd vdd_logic 0 iref cmp iref_ok code0 code1 code2 code3 code4 code5 done sleep "
        "goolna_analog",
        "",
        "* The extracted core's coupling capacitors fill SPARSE's factors, so the transient runs on KLU.",
        "* With the default trtol of 7, a burst from the operating point read 0.21 dB below the ac gain",
        "* there (12.08 against 12.29 dB at typ), and 0.03 dB below with trtol=1. A burst read later in",
        "* a transient came out near the latter, so the wake and its settled gain are read alike.",
        ".options klu trtol=1",
        "",
        ".control",
        "set num_threads=1",
        "let rf_amplitude = 2*sqrt(2*50*1e-7)",
        "op",
        "let standby_vdd_uw = -1e6*v(vdd)*i(vsupply)",
        "let standby_logic_uw = -1e6*v(vdd_logic)*i(vlogic)",
        "let standby_power_uw = standby_vdd_uw + standby_logic_uw",
        "let standby_core_ua = -1e6*i(l.xsb.xlp.lseries)",
        *[f'echo "{name} = $&{name}"' for name in ("standby_vdd_uw", "standby_logic_uw", "standby_power_uw",
                                                   "standby_core_ua")],
        f"tran 1n {stop_ns:.4f}n",
        *measures,
        "alterparam settled = 1",
        "reset",
        f"tran 1n {first + BURST_NS + 0.1:.4f}n",
        f"meas tran rms_settled rms v(rf_out) from={first + BURST_NS / 2:.4f}n to={first + BURST_NS:.4f}n",
        "let gain_settled_db = 20*log10(2*rms_settled/(rf_amplitude/sqrt(2)))",
        'echo "gain_settled_db = $&gain_settled_db"',
        ".endc",
        ".end",
        "",
    ])


def main():
    folder, header, netlist = rf_bench.run_folder()
    rf_bench.link_logic(folder)

    found = rf_bench.printed(rf_bench.simulate(folder, "search", search_deck(header, netlist)),
                             ["code", "done_rise_s", "standby_fall_s", "sleep_fall_s"])
    code = found["code"]
    if code != int(code) or not 0 <= code <= 63:
        sys.exit(f"wake: the latched code {code} is not one of 0 to 63")
    if not found["done_rise_s"] < CODE_WINDOW_S[0]:
        sys.exit(f"wake: done rose at {found['done_rise_s'] * 1e6:.3g} us, after the code is read")
    lag_ns = (found["sleep_fall_s"] - EDGE_S) * 1e9
    if not 0 <= lag_ns < 5:
        sys.exit(f"wake: sleep fell {lag_ns:.3g} ns from its expected edge, not at the second edge after standby")
    latency_ns = (found["sleep_fall_s"] - found["standby_fall_s"]) * 1e9

    names = [f"gain_{offset}ns_db" for offset in OFFSETS_NS]
    woken = rf_bench.printed(rf_bench.simulate(folder, "wake", wake_deck(header, netlist, int(code))),
                             ["standby_vdd_uw", "standby_logic_uw", "standby_power_uw", "standby_core_ua",
                              *names, "gain_settled_db"])
    try:
        analog_wake = wake_time(after_sleep(), [woken[name] for name in names], woken["gain_settled_db"])
    except WakeError as error:
        sys.exit(f"wake: {error}")

    figures = {"code": int(code), "wake_ns": latency_ns + analog_wake, "latency_ns": latency_ns,
               "analog_wake_ns": analog_wake, "lag_ns": lag_ns, **woken}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
