"""cocotb test that runs one case of the closed loop: the case and the result file come from the environment."""
import cocotb

from logic_harness import case_from_environment, run_case, write_result


@cocotb.test()
async def closed_loop(dut):
    case = case_from_environment()
    result = await run_case(dut, case)
    write_result(result)
