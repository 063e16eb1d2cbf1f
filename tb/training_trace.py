#!/usr/bin/env python3
# Read-training trace plot

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
PERIOD_PS = 1000.0
UI_PS = 500.0
DEFAULT_OUTPUT = ROOT / "doc" / "training_trace_typical.png"

# States of rtl/read_train.sv that the trace samples. They follow the order of its state_t,
# so they must change whenever that enum does.
STATE_IDLE = 0
STATE_CHANGE = 1
STATE_RECORD = 4
STATE_FINISH = 10
STATE_PROBE_RECORD = 12

WINDOW_FIELDS = ("rise_low", "rise_high", "fall_low", "fall_high")


def _integer(record, key, low, high):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{key} must be an integer from {low} to {high}, not {value!r}")
    return value


def _flag(record, key):
    value = record.get(key)
    if not isinstance(value, bool):
        raise ValueError(f"{key} must be true or false, not {value!r}")
    return value


def _integers(record, key, length, low, high):
    values = record.get(key)
    if not isinstance(values, list) or len(values) != length:
        raise ValueError(f"{key} must list {length} integers")
    for index in range(length):
        _integer({key: values[index]}, key, low, high)
    return values


def _check(record):
    _integer(record, "phase", 0, 7)
    _integer(record, "trim", 0, 15)
    _flag(record, "pass")
    _integer(record, "errors", 0, 255)
    _integer(record, "compared", 0, 255)


def parse_record(line):
    """One line of a trace file as a checked dict; ValueError if it is garbled."""
    try:
        record = json.loads(line)
    except json.JSONDecodeError as error:
        raise ValueError(f"not JSON ({error})") from error
    if not isinstance(record, dict):
        raise ValueError("a record must be a JSON object")
    kind = record.get("record")
    if kind == "sweep":
        _integer(record, "sweep", 1, 255)
        _integer(record, "setting", 0, 127)
        _check(record)
    elif kind == "probe":
        _integer(record, "sweep", 1, 255)
        _integer(record, "round", 0, 3)
        if record.get("edge") not in ("rise", "fall"):
            raise ValueError(f"edge must be rise or fall, not {record.get('edge')!r}")
        _check(record)
    elif kind == "window":
        _integer(record, "pin", 0, 8)
        _flag(record, "pin_fail")
        for key in WINDOW_FIELDS:
            _integer(record, key, 0, int(PERIOD_PS) - 1)
        _integer(record, "centre_offset", 0, 4095)
    elif kind == "final":
        _integer(record, "phase", 0, 7)
        _integer(record, "trim", 0, 15)
        for key in ("train_done", "train_fail", "lock"):
            _integer(record, key, -1, 1)
        if record.get("sequence_us") is not None and not isinstance(record["sequence_us"], (int, float)):
            raise ValueError("sequence_us must be a number or null")
    elif kind == "registers":
        _integers(record, "trim_span", 8, 1, 16)
        _integers(record, "phase_delay", 8, 0, int(PERIOD_PS) - 1)
        _integers(record, "trim_delay", 16, 0, int(PERIOD_PS) - 1)
    else:
        raise ValueError(f"unknown record {kind!r}")
    return record


def read_trace(path):
    """The last sweep of a trace file, its probes, window, final setting and delay registers."""
    records = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                records.append(parse_record(line))
            except ValueError as error:
                raise ValueError(f"{path} line {number}: {error}") from error
    trace = {}
    for kind in ("window", "final", "registers"):
        found = [record for record in records if record["record"] == kind]
        if len(found) != 1:
            raise ValueError(f"{path} holds {len(found)} {kind} records, not 1")
        trace[kind] = found[0]
    sweeps = [record for record in records if record["record"] == "sweep"]
    if not sweeps:
        raise ValueError(f"{path} holds no sweep record")

    # Keep the last sweep, since an abort restarts training
    last = max(record["sweep"] for record in sweeps)
    trace["sweep"] = [record for record in sweeps if record["sweep"] == last]
    trace["probes"] = [record for record in records if record["record"] == "probe" and record["sweep"] == last]
    settings = [record["setting"] for record in trace["sweep"]]
    if settings != list(range(len(settings))):
        raise ValueError(f"{path}: sweep {last} skips or repeats a setting")
    expected = sum(trace["registers"]["trim_span"])
    if len(settings) != expected:
        raise ValueError(f"{path}: sweep {last} checked {len(settings)} settings, the spans give {expected}")
    return trace


def later(value, origin):
    return (value - origin) % PERIOD_PS


def summarise(trace, data, skew=0.0):
    """Instants in ps from the plant's insertion table, and the window that training found."""
    import plant as plant_model
    insertion = data["read"]["insertion_ps"]
    origin = insertion[0][0]

    def fold(instant):
        return origin + later(instant, origin)

    def points(records):
        result = []
        for record in records:
            instant = insertion[record["phase"]][record["trim"]] + skew
            result.append({**record, "instant_ps": fold(instant),
                           "model_open": plant_model.eye_open(data, instant)})
        return result

    sweep = sorted(points(trace["sweep"]), key=lambda point: point["instant_ps"])
    probes = points(trace["probes"])

    # Find the edges and centre as the logic does, in register time
    window = trace["window"]
    low = window["rise_low"]
    rise_width = later(window["rise_high"], low)
    fall_near = later(window["fall_low"], low)
    fall_far = PERIOD_PS if window["fall_high"] == low else later(window["fall_high"], low)
    start = fold(origin + low + rise_width / 2)
    end = start + (fall_near + fall_far - rise_width) / 2
    centre = fold(origin + low + window["centre_offset"] / 4)

    final = trace["final"]
    final_instant = fold(insertion[final["phase"]][final["trim"]] + skew)
    offset = (final_instant - centre + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
    return {
        "origin_ps": origin,
        "sweep": sweep,
        "probes": probes,
        "window_start_ps": start,
        "window_end_ps": end,
        "window_width_ps": end - start,
        "rise_bracket_ps": (fold(origin + low), fold(origin + window["rise_high"])),
        "fall_bracket_ps": (fold(origin + window["fall_low"]), fold(origin + window["fall_high"])),
        "centre_ps": centre,
        "final_phase": final["phase"],
        "final_trim": final["trim"],
        "final_ps": final_instant,
        "final_from_centre_ps": offset,
        "final_from_model_centre_ps": plant_model.centring_error(data, final["phase"], final["trim"], skew),
        "pin_fail": window["pin_fail"],
        "train_fail": final["train_fail"],
        "disagreements": sum(point["pass"] != point["model_open"] for point in sweep),
        "phase_starts_ps": [fold(row[0] + skew) for row in insertion],
    }


def spans(start, end, origin):
    """Pieces of an interval inside one period from the origin, split where it wraps."""
    width = end - start
    start = origin + later(start, origin)
    end = start + width
    if end <= origin + PERIOD_PS:
        return [(start, end)]
    return [(start, origin + PERIOD_PS), (origin, end - PERIOD_PS)]


def draw(summary, data, path, title, pin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    origin = summary["origin_ps"]
    sweep = summary["sweep"]
    compared = max((point["compared"] for point in sweep), default=0)
    top = max([point["errors"] for point in sweep] + [10]) * 1.25
    figure, axes = plt.subplots(figsize=(9, 4), dpi=100)

    # Shade the model eye and the window
    shown = False
    for start, end in data["read"]["eye_open_ps"]:
        shift = math.floor((origin - end) / UI_PS) * UI_PS
        while start + shift < origin + PERIOD_PS:
            low, high = max(start + shift, origin), min(end + shift, origin + PERIOD_PS)
            if high > low:
                axes.axvspan(low, high, ymin=0.0, ymax=0.05, color="0.7", lw=0,
                             label=None if shown else "model eye open by 50 mV")
                shown = True
            shift += UI_PS
    found = not summary["pin_fail"]
    windows = spans(summary["window_start_ps"], summary["window_end_ps"], origin) if found else []
    for index, (low, high) in enumerate(windows):
        axes.axvspan(low, high, color="tab:green", alpha=0.15, lw=0,
                     label=None if index else "window found (edge bracket middles)")
    shown = False
    for low, high in (summary["rise_bracket_ps"], summary["fall_bracket_ps"]) if found else ():
        for piece in spans(low, low + later(high, low), origin):
            axes.axvspan(*piece, ymin=0.95, ymax=1.0, color="tab:green", alpha=0.6, lw=0,
                         label=None if shown else "edge brackets after the probes")
            shown = True

    # Mark the phase boundaries
    for phase, instant in enumerate(summary["phase_starts_ps"]):
        axes.axvline(instant, color="0.6", lw=0.6, ls=":")
        axes.text(instant + 4, top * 0.86, f"phase {phase}", fontsize=7, color="0.35")

    # Plot the sweep and probe checks
    passed = [point for point in sweep if point["pass"]]
    failed = [point for point in sweep if not point["pass"]]
    axes.vlines([point["instant_ps"] for point in failed], 0, [point["errors"] for point in failed],
                color="tab:red", lw=0.8)
    axes.plot([point["instant_ps"] for point in failed], [point["errors"] for point in failed], "x",
              color="tab:red", ms=5, label="sweep, fail (the testbench flips 1 bit in 4)")
    axes.plot([point["instant_ps"] for point in passed], [point["errors"] for point in passed], "o",
              color="tab:green", ms=4, label="sweep, pass")
    probes = summary["probes"]
    if probes:
        axes.plot([point["instant_ps"] for point in probes], [point["errors"] + top * 0.04 for point in probes],
                  "d", color="tab:blue", mfc="none", ms=6, label="edge probe")

    # Mark the centre and final setting
    if found:
        axes.axvline(summary["centre_ps"], color="k", lw=1.0, ls="--", label="centre")
    axes.plot([summary["final_ps"]], [top * 0.12], "*", color="k", ms=12,
              label=f"final: phase {summary['final_phase']}, trim {summary['final_trim']}")

    axes.set_xlim(origin - 10, origin + PERIOD_PS + 10)
    axes.set_ylim(-top * 0.02, top)
    axes.set_xlabel("sampling instant from the read-clock launch edge (ps)")
    axes.set_ylabel(f"bit errors per check (of {compared})")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.4, 0.83), fontsize=7, framealpha=0.9)
    wrap = ""
    if summary["window_end_ps"] > origin + PERIOD_PS:
        wrap = f", continuing from {origin:.0f} ps to {summary['window_end_ps'] - PERIOD_PS:.0f} ps"
    if not found:
        caption = (f"Pin {pin}: no passing window, so the pin holds phase {summary['final_phase']} "
                   f"trim {summary['final_trim']} at {summary['final_ps']:.1f} ps")
    else:
        caption = (f"Pin {pin}: window {summary['window_start_ps']:.0f} to {summary['window_end_ps']:.0f} ps "
                   f"({summary['window_width_ps']:.0f} ps{wrap}), centre {summary['centre_ps']:.0f} ps, "
                   f"final setting phase {summary['final_phase']} trim {summary['final_trim']} at "
                   f"{summary['final_ps']:.1f} ps ({summary['final_from_centre_ps']:+.1f} ps from the centre)")
    figure.text(0.01, 0.01, caption, fontsize=7.5, color="0.25")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={
        "Title": title,
        "Description": "Generated by tb/training_trace.py from an RTL training run on a plant file",
        "Software": "tb/training_trace.py"})
    plt.close(figure)


def pin_value(handle, pin, width):
    return (int(handle.value) >> (width * pin)) & ((1 << width) - 1)


try:
    import cocotb
    from cocotb.triggers import ReadOnly, RisingEdge

    async def watch(dut, pin, records):
        """Log every check of one pin, from the sweep and from the edge probes."""
        train = dut.dut.control.train
        checker = train.checkers[pin].check
        sweep = 0
        previous = None
        while True:
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            if not train.state.value.is_resolvable:
                continue
            state = int(train.state.value)
            if state == STATE_CHANGE and previous in (STATE_IDLE, STATE_FINISH):
                sweep += 1
            previous = state
            if state not in (STATE_RECORD, STATE_PROBE_RECORD):
                continue
            result = {"sweep": sweep, "pass": bool(pin_value(train.check_pass, pin, 1)),
                      "errors": int(checker.errors.value), "compared": int(checker.compared.value)}
            if state == STATE_RECORD:
                records.append({"record": "sweep", "setting": int(train.setting.value),
                                "phase": int(train.sweep_phase.value), "trim": int(train.sweep_trim.value),
                                **result})
            elif pin_value(train.probe_found, pin, 1):
                records.append({"record": "probe", "round": int(train.probe_round.value),
                                "edge": "fall" if int(train.probe_falling.value) else "rise",
                                "phase": pin_value(dut.phase, pin, 3), "trim": pin_value(dut.trim, pin, 4),
                                **result})

    @cocotb.test()
    async def trace_on_plant(dut):
        import harness
        import plant as plant_model
        import train as training
        data = plant_model.load(os.environ["PLANT_PATH"])
        pin = int(os.environ["TRACE_PIN"])
        records = []
        cocotb.start_soon(watch(dut, pin, records))
        await harness.start(dut, data)
        taken = await harness.wait_for(dut, lambda: harness.finished(dut), training.LIMIT_US)

        # Read the window and centre that the logic left
        train = dut.dut.control.train
        records.append({"record": "window", "pin": pin, "pin_fail": bool(pin_value(train.pin_fail, pin, 1)),
                        **{key: pin_value(getattr(train, key), pin, 10) for key in WINDOW_FIELDS},
                        "centre_offset": pin_value(train.centre_offset, pin, 12)})
        codes = harness.codes(dut, pin)
        records.append({"record": "final", "phase": codes["phase"], "trim": codes["trim"],
                        "train_done": codes["train_done"], "train_fail": codes["train_fail"],
                        "lock": codes["lock"], "sequence_us": taken})
        phase_delay, trim_delay = harness.delay_registers(dut)
        records.append({"record": "registers", "trim_span": harness.span_registers(dut),
                        "phase_delay": phase_delay, "trim_delay": trim_delay})
        with open(os.environ["TRACE_PATH"], "w") as handle:
            for record in records:
                handle.write(json.dumps(record) + "\n")
        dut._log.info("trace of pin %d: %d records, training took %s us", pin, len(records), taken)
except ImportError:
    pass


def simulate(plant_path, work, pin):
    """Run the RTL training on the plant and return the trace file's path."""
    import train
    build_dir = work / "sim_build"
    trace_path = work / "trace.jsonl"
    if trace_path.exists():
        trace_path.unlink()
    print(f"trace: building the RTL in {build_dir}", flush=True)
    runner = train.build(build_dir)
    print(f"trace: training on the plant, log in {work / 'sim.log'}", flush=True)

    # run this file as the cocotb test module
    train.run(runner, build_dir, "training_trace", work,
              {"PLANT_PATH": str(plant_path), "TRACE_PATH": str(trace_path), "TRACE_PIN": str(pin)},
              testcase="trace_on_plant")
    if not trace_path.exists():
        raise RuntimeError(f"the simulation wrote no trace; see {work / 'sim.log'}")
    return trace_path


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Trace one pin's read-training sweep on a plant file")
    parser.add_argument("plant", help="plant file, for instance plant_typical.json from the model bench")
    parser.add_argument("--pin", type=int, default=0, choices=range(9))
    parser.add_argument("--work", default=str(ROOT / "build" / "tb" / "trace"), help="run folder")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help="PNG to draw")
    parser.add_argument("--trace", help="draw from this trace file instead of simulating")
    arguments = parser.parse_args()

    import plant as plant_model
    plant_path = Path(arguments.plant).resolve()
    try:
        data = plant_model.load(plant_path)
    except (OSError, ValueError) as error:
        print(f"trace: cannot read the plant: {error}", file=sys.stderr)
        return 2
    corner = data.get("corner", "unknown")
    print(f"trace: plant {plant_path} (corner {corner}), pin {arguments.pin}", flush=True)

    # Simulate, then read the trace back
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        trace_path = Path(arguments.trace) if arguments.trace else simulate(plant_path, work, arguments.pin)
        trace = read_trace(trace_path)
    except (Exception, SystemExit) as error:  # noqa: BLE001 the runner exits on a failed build or run
        print(f"trace: no trace of the training: {error}", file=sys.stderr)
        return 2
    if trace["window"]["pin"] != arguments.pin:
        print(f"trace: {trace_path} is of pin {trace['window']['pin']}, not {arguments.pin}", file=sys.stderr)
        return 2
    print(f"trace: {len(trace['sweep'])} sweep checks and {len(trace['probes'])} edge probes read", flush=True)

    # Print the sweep and its figures
    summary = summarise(trace, data)
    for point in summary["sweep"]:
        print(f"trace: {point['instant_ps']:8.1f} ps  phase {point['phase']} trim {point['trim']:2d}  "
              f"{'pass' if point['pass'] else 'fail'}  {point['errors']:3d} errors in {point['compared']}")
    for point in summary["probes"]:
        print(f"trace: probe {point['edge']} round {point['round']}: {point['instant_ps']:8.1f} ps  "
              f"phase {point['phase']} trim {point['trim']:2d}  {'pass' if point['pass'] else 'fail'}")
    # A pin without a window leaves the edge registers meaningless, so only its width is given
    found = not summary["pin_fail"]
    figures = {
        "window_start_ps": round(summary["window_start_ps"], 1) if found else None,
        "window_end_ps": round(summary["window_end_ps"], 1) if found else None,
        "window_width_ps": round(summary["window_width_ps"], 1) if found else 0.0,
        "centre_ps": round(summary["centre_ps"], 1) if found else None,
        "final_phase": summary["final_phase"],
        "final_trim": summary["final_trim"],
        "final_ps": round(summary["final_ps"], 1),
        "final_from_centre_ps": round(summary["final_from_centre_ps"], 1) if found else None,
        "final_from_model_centre_ps": round(summary["final_from_model_centre_ps"], 1),
        "sweep_disagreements": summary["disagreements"],
        "pin_fail": int(summary["pin_fail"]),
        "train_done": trace["final"]["train_done"],
        "train_fail": summary["train_fail"],
    }
    for key, value in figures.items():
        if value is not None:
            print(f"{key} = {value}")

    # Write the checks in time order
    rows = sorted([("sweep", point) for point in summary["sweep"]] + [("probe", point) for point in summary["probes"]],
                  key=lambda row: row[1]["instant_ps"])
    with open(work / "trace.csv", "w") as handle:
        handle.write("instant_ps,kind,phase,trim,pass,errors,compared\n")
        for kind, point in rows:
            handle.write(f"{point['instant_ps']:.1f},{kind},{point['phase']},{point['trim']},"
                         f"{int(point['pass'])},{point['errors']},{point['compared']}\n")
    (work / "summary.json").write_text(json.dumps({"plant": str(plant_path), "pin": arguments.pin,
                                                   "figures": figures}, indent=1) + "\n")

    # Draw the plot
    title = (f"Read training sweep, pin {arguments.pin}: {corner} plant from schematic characterisation, "
             f"RTL training in Icarus")
    output = Path(arguments.output).resolve()
    draw(summary, data, output, title, arguments.pin)
    print(f"trace: drawn in {output} ({output.stat().st_size // 1024} kB)", flush=True)
    print(f"trace_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(TB))
    sys.exit(main())
