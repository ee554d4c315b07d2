"""Builds the logic for Icarus and runs its cocotb tests, each run in a folder of its own."""
import json
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
TB = Path(__file__).resolve().parent
SOURCES = [ROOT / "logic" / name for name in (
    "mt_pkg.sv", "mt_reset_sync.sv", "mt_clock_buffer.sv", "mt_gearbox.sv", "mt_prbs7_gen.sv",
    "mt_prbs7_chk.sv", "mt_regs.sv", "mt_seq.sv", "mt_rx_logic.sv")]

# cocotb's runner hands the simulator this process's module path
for path in (str(ROOT), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)


def build(folder, toplevel="mt_rx_logic"):
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=toplevel, build_dir=Path(folder) / f"sim_{toplevel}",
                 timescale=("1ns", "1ps"), always=True, log_file=Path(folder) / f"build_{toplevel}.log")
    return runner


def results(path):
    """{test name: passed} from a cocotb results file; a missing file is a crashed run."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}: the simulation did not finish")
    outcome = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    return outcome


def run_tests(runner, folder, toplevel, module, name_filter=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=folder.parent / f"sim_{toplevel}",
                test_dir=folder, results_xml=str(xml), test_filter=name_filter, log_file=folder / "log.txt")
    return results(xml)


def run_closed_loop(folder, case):
    """One case of the closed loop (a dict, see logic_harness.run_case) on the build beside folder
    (from build(folder.parent)); returns (finished, result)."""
    runner = get_runner("icarus")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.json").write_text(json.dumps(case))
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    runner.test(test_module="logic_training", hdl_toplevel="mt_rx_logic", hdl_toplevel_lang="verilog",
                build_dir=folder.parent / "sim_mt_rx_logic", test_dir=folder, results_xml=str(xml),
                extra_env={"MT_CASE": str(folder / "case.json"), "MT_RESULT": str(result_path)},
                log_file=folder / "log.txt")
    passed = all(results(xml).values())
    result = json.loads(result_path.read_text()) if result_path.is_file() else None
    return passed and result is not None, result
