import pytest

from whitap import pump
from whitap.sim import SimulationFailed

PUMP_LOG = """up 0.35 1.5e-05
dn 0.35 1.4e-05
up 0.6 4.5e-05
dn 0.6 4.4e-05
leak_a = -1e-11
preset_low_a = 4e-05
preset_high_a = -4e-05
"""


def test_read_pump_log():
    values = pump.read_pump_log(PUMP_LOG, 2)
    assert values["up_a"] == [1.5e-05, 4.5e-05]
    assert values["dn_a"] == [1.4e-05, 4.4e-05]
    assert values["leak_a"] == -1e-11
    assert values["preset_ohm"] == pytest.approx(0.1 / 8e-5)


@pytest.mark.parametrize("log", [PUMP_LOG.replace("dn 0.6 4.4e-05\n", ""), PUMP_LOG.replace("leak_a = -1e-11", "leak_a = nan"),
                                 PUMP_LOG.replace("up 0.35 1.5e-05", "up 0.35 -1.5e-05"), ""])
def test_read_pump_log_rejects_garbled_logs(log):
    with pytest.raises(SimulationFailed):
        pump.read_pump_log(log, 2)
