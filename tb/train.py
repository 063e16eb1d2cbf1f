#!/usr/bin/env python3
# Read-path training on a plant file

import argparse
import json
import os
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "tb"
DEFAULTS = "regs_defaults.svh"
LIMIT_US = 400


def include_dir():
    if not (RTL / DEFAULTS).exists():
        raise FileNotFoundError(f"rtl/{DEFAULTS} is missing; the model writes it")
    return RTL


def sources():
    return sorted(RTL.glob("*.sv")) + [TB / "tb_top.sv"]


def build(build_dir):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), includes=[include_dir()], hdl_toplevel="tb_top",
                 build_dir=build_dir, timescale=("1ps", "1ps"), build_args=["-g2012"],
                 log_file=Path(build_dir) / "build.log")
    return runner


def run(runner, build_dir, module, test_dir, environment, testcase=None):
    test_dir.mkdir(parents=True, exist_ok=True)
    environment = dict(environment)
    extra = environment.get("PYTHONPATH") or os.environ.get("PYTHONPATH")
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(TB), extra]))
    return runner.test(test_module=module, hdl_toplevel="tb_top", build_dir=build_dir,
                       test_dir=test_dir, extra_env=environment, testcase=testcase,
                       log_file=test_dir / "sim.log", seed=1)


def train(plant_path, work_dir=None):
    """Run the RTL sequencer closed around a plant file and return its codes."""
    import plant as plant_model
    plant_model.load(plant_path)
    work = (Path(work_dir) if work_dir else BUILD / "train" / Path(plant_path).stem).resolve()
    build_dir = work / "sim_build"
    result_path = work / "codes.json"
    if result_path.exists():
        result_path.unlink()
    runner = build(build_dir)
    run(runner, build_dir, "train", work,
        {"PLANT_PATH": str(Path(plant_path).resolve()), "RESULT_PATH": str(result_path)})
    if not result_path.exists():
        raise RuntimeError(f"training wrote no codes; see {work / 'sim.log'}")
    with open(result_path) as handle:
        return json.load(handle)


try:
    import cocotb

    @cocotb.test()
    async def train_on_plant(dut):
        import harness
        import plant as plant_model
        data = plant_model.load(os.environ["PLANT_PATH"])
        await harness.start(dut, data)
        taken = await harness.wait_for(dut, lambda: harness.finished(dut), LIMIT_US)
        result = harness.codes(dut)
        result["corner"] = data.get("corner")
        result["trim_span"] = plant_model.trim_span(data)
        result["sequence_us"] = taken
        with open(os.environ["RESULT_PATH"], "w") as handle:
            json.dump(result, handle)
        dut._log.info("codes %s", json.dumps(result))
except ImportError:
    pass


def main():
    parser = argparse.ArgumentParser(description="Train the RTL sequencer on a plant file")
    parser.add_argument("plant")
    parser.add_argument("--work", help="run folder (default build/tb/train/NAME)")
    arguments = parser.parse_args()
    sys.path.insert(0, str(TB))
    print(f"training on {arguments.plant}", file=sys.stderr)
    result = train(arguments.plant, arguments.work)
    print(json.dumps(result))


if __name__ == "__main__":
    sys.path.insert(0, str(TB))
    main()
