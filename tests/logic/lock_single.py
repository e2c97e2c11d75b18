"""One lock from reset for the model bench, with the parameter set, frequency and duty it asks for."""

import cocotb

from harness import Harness, config

# the model bench judges the time, so only a run that never locks fails here
WAIT_LIMIT_S = 10e-6


@cocotb.test(timeout_time=50, timeout_unit="us")
async def lock_single(dut):
    single = config()["single"]
    harness = Harness(dut, "lock_single", single["parameters"], frequency_hz=single["frequency_hz"],
                      duty=single["duty"])
    await harness.start()
    seconds = await harness.lock(limit_s=WAIT_LIMIT_S)
    if seconds is not None:
        harness.figures["lock_s"] = seconds
        harness.figures["states"] = harness.state_path()
        await harness.run_for(0.3e-6)
        harness.check_true_lock("model locked")
    harness.finish()
