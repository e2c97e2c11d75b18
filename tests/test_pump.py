import pytest

from whitap import pump
from whitap.sim import SimulationFailed

PUMP_LOG = "".join(f"up {band} 0.35 {1.5e-05 * share:.6g}\ndn {band} 0.35 {1.4e-05 * share:.6g}\n"
                   f"up {band} 0.6 {4.5e-05 * share:.6g}\ndn {band} 0.6 {4.4e-05 * share:.6g}\n"
                   for band, share in enumerate((1.0, 0.9, 0.8, 0.5))) + """leak_a = -1e-11
preset_low_a = 4e-05
preset_high_a = -4e-05
"""


def test_read_pump_log():
    values = pump.read_pump_log(PUMP_LOG, 2)
    assert values["up_a"][0] == [1.5e-05, 4.5e-05]
    assert values["dn_a"][3] == pytest.approx([0.7e-05, 2.2e-05])
    assert values["leak_a"] == -1e-11
    assert values["preset_ohm"] == pytest.approx(0.1 / 8e-5)


@pytest.mark.parametrize("log", [PUMP_LOG.replace("dn 2 0.6 3.52e-05\n", ""), PUMP_LOG.replace("leak_a = -1e-11", "leak_a = nan"),
                                 PUMP_LOG.replace("up 3 0.35 7.5e-06", "up 3 0.35 -7.5e-06"), ""])
def test_read_pump_log_rejects_garbled_logs(log):
    with pytest.raises(SimulationFailed):
        pump.read_pump_log(log, 2)
