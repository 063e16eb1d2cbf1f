# Tests of the read-training trace reader

import importlib.util
import json
import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parent.parent / "tb"
sys.path.insert(0, str(TB))

import synthetic  # noqa: E402

SPEC = importlib.util.spec_from_file_location("training_trace", TB / "training_trace.py")
trace = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trace)

SPANS = [2, 2, 1, 1, 1, 1, 1, 1]


def uniform_plant():
    data = synthetic.build("typical")
    data["read"]["insertion_ps"] = [[400.0 + 125.0 * phase + 20.0 * trim for trim in range(16)]
                                    for phase in range(8)]
    data["read"]["eye_open_ps"] = [[520.0, 880.0]]
    return data


def sweep_record(setting, phase, trim, passed, errors):
    return {"record": "sweep", "sweep": 1, "setting": setting, "phase": phase, "trim": trim,
            "pass": passed, "errors": errors, "compared": 153}


def records(window=None):
    settings = [(phase, trim) for phase in range(8) for trim in range(SPANS[phase])]
    passing = (1, 2, 3, 5, 6, 7)
    result = [sweep_record(index, phase, trim, phase in passing, 0 if phase in passing else 40)
              for index, (phase, trim) in enumerate(settings)]
    result.append({"record": "probe", "sweep": 1, "round": 0, "edge": "rise", "phase": 0, "trim": 5,
                   "pass": False, "errors": 12, "compared": 153})
    result.append(window or {"record": "window", "pin": 0, "pin_fail": False, "rise_low": 100, "rise_high": 110,
                             "fall_low": 300, "fall_high": 320, "centre_offset": 430})
    result.append({"record": "final", "phase": 2, "trim": 0, "train_done": 1, "train_fail": 0, "lock": 1,
                   "sequence_us": 61.75})
    result.append({"record": "registers", "trim_span": SPANS, "phase_delay": [125 * phase for phase in range(8)],
                   "trim_delay": [20 * trim for trim in range(16)]})
    return result


def write(path, lines):
    path.write_text("".join((line if isinstance(line, str) else json.dumps(line)) + "\n" for line in lines))
    return path


def test_known_record_parses():
    record = trace.parse_record('{"record": "sweep", "sweep": 1, "setting": 39, "phase": 4, "trim": 7, '
                                '"pass": false, "errors": 69, "compared": 153}')
    assert (record["phase"], record["trim"], record["pass"], record["errors"]) == (4, 7, False, 69)


def test_known_trace_gives_window_and_centre(tmp_path):
    found = trace.read_trace(write(tmp_path / "trace.jsonl", records()))
    assert [record["setting"] for record in found["sweep"]] == list(range(sum(SPANS)))
    assert len(found["probes"]) == 1
    summary = trace.summarise(found, uniform_plant())
    assert summary["window_start_ps"] == pytest.approx(505.0)
    assert summary["window_end_ps"] == pytest.approx(710.0)
    assert summary["centre_ps"] == pytest.approx(607.5)
    assert summary["final_ps"] == pytest.approx(650.0)
    assert summary["final_from_centre_ps"] == pytest.approx(42.5)
    assert summary["disagreements"] == 0
    instants = [point["instant_ps"] for point in summary["sweep"]]
    assert instants == sorted(instants)
    assert summary["probes"][0]["instant_ps"] == pytest.approx(500.0)


def test_window_that_wraps_past_the_sweep_end(tmp_path):
    window = {"record": "window", "pin": 0, "pin_fail": False, "rise_low": 900, "rise_high": 910,
              "fall_low": 100, "fall_high": 120, "centre_offset": 430}
    summary = trace.summarise(trace.read_trace(write(tmp_path / "trace.jsonl", records(window))), uniform_plant())
    assert summary["window_start_ps"] == pytest.approx(1305.0)
    assert summary["window_end_ps"] == pytest.approx(1510.0)
    assert summary["centre_ps"] == pytest.approx(407.5)
    assert trace.spans(1305.0, 1510.0, 400.0) == [(1305.0, 1400.0), (400.0, 510.0)]
    assert trace.spans(505.0, 710.0, 400.0) == [(505.0, 710.0)]


@pytest.mark.parametrize("line", [
    '{"record": "sweep", "sweep": 1, "setting": 3, "phase": 4, "trim": 7, "pass": false, "errors": 69',
    '{"record": "sweep", "sweep": 1, "setting": 3, "phase": 8, "trim": 7, "pass": false, "errors": 69, '
    '"compared": 153}',
    '{"record": "sweep", "sweep": 1, "setting": 3, "phase": 4, "trim": 7, "pass": 0, "errors": 69, "compared": 153}',
    '{"record": "sweep", "sweep": 1, "setting": 3, "phase": 4, "trim": 7, "pass": false, "compared": 153}',
    '{"record": "sweep", "sweep": 1, "setting": 3, "phase": 4, "trim": 7, "pass": false, "errors": -1, '
    '"compared": 153}',
    '{"record": "probe", "sweep": 1, "round": 0, "edge": "middle", "phase": 4, "trim": 7, "pass": true, '
    '"errors": 0, "compared": 153}',
    '{"record": "window", "pin": 0, "pin_fail": false, "rise_low": 100, "rise_high": 1000, "fall_low": 300, '
    '"fall_high": 320, "centre_offset": 430}',
    '{"record": "sample", "phase": 4}',
    '[1, 2, 3]',
])
def test_garbled_record_fails(line):
    with pytest.raises(ValueError):
        trace.parse_record(line)


def test_garbled_trace_fails(tmp_path):
    lines = records()
    with pytest.raises(ValueError, match="line 3"):
        trace.read_trace(write(tmp_path / "cut.jsonl", lines[:2] + ['{"record": "sweep", "sweep": 1,'] + lines[3:]))
    with pytest.raises(ValueError, match="skips or repeats"):
        trace.read_trace(write(tmp_path / "skip.jsonl", lines[:4] + lines[5:]))
    with pytest.raises(ValueError, match="0 window"):
        trace.read_trace(write(tmp_path / "nowindow.jsonl", [line for line in lines if line["record"] != "window"]))
    with pytest.raises(ValueError, match="no sweep"):
        trace.read_trace(write(tmp_path / "nosweep.jsonl", [line for line in lines if line["record"] != "sweep"]))
    short = [line for line in lines if not (line["record"] == "sweep" and line["setting"] == sum(SPANS) - 1)]
    with pytest.raises(ValueError, match="the spans give"):
        trace.read_trace(write(tmp_path / "short.jsonl", short))
    with pytest.raises(FileNotFoundError):
        trace.read_trace(tmp_path / "missing.jsonl")
