import numpy as np
import pytest

from measure import powerdown
from measure.data import MeasureError


def write_powerdown(folder, columns, window="t_start 2e-6\nt_stop 4e-6\n"):
    time = np.linspace(0, 5e-6, 51)
    table = {"time": time}
    for name, (inside, outside) in columns.items():
        table[name] = np.where((time > 1.95e-6) & (time < 4.05e-6), inside, outside)
    np.savetxt(folder / "powerdown.txt", np.column_stack(list(table.values())), fmt="%.10e",
               header=" ".join(table), comments="")
    (folder / "powerdown.params").write_text(window)


def test_every_supply_and_the_reference_count(tmp_path):
    # wake-up currents outside the window must not count; vref sinks current
    write_powerdown(tmp_path, {"i(vcc)": (-1e-6, -5e-3), "i(vlogic)": (-2e-6, -1e-3),
                               "i(vref)": (0.5e-6, 0.0)})
    report = powerdown.measure(tmp_path)
    assert report.figures["supply_current_ua"] == pytest.approx(2.5, rel=1e-6)
    assert report.notes[0] == "supply vcc 1 uA, 40.0 % of the total"
    assert report.notes[2].startswith("supply vref -0.5 uA")


@pytest.mark.parametrize("columns, window, message", [
    ({"v(outp)": (0.0, 0.0)}, "t_start 2e-6\nt_stop 4e-6\n", "no supply current"),
    ({"i(vcc)": (-1e-6, 0.0)}, "t_start 2e-6\n", "no parameter t_stop"),
    ({"i(vcc)": (-1e-6, 0.0)}, "t_start 2e-6\nt_stop 6e-6\n", "not inside"),
])
def test_failures(tmp_path, columns, window, message):
    write_powerdown(tmp_path, columns, window)
    with pytest.raises(MeasureError, match=message):
        powerdown.measure(tmp_path)
