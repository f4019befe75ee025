import pytest

from measure import model, records
from measure.waveform import MeasureError

VALUES = {
    "cdv": 1.1245e-12, "swing": 0.5012, "td": 2.33e-08, "delay_fast": 1.05e-08, "delay_slow": 1.82e-08,
    "excess_5n": 3.1e-12, "excess_20n": -6.5e-13, "excess_200n": 4e-11, "excess_2u": -4e-10, "switch_draw": 1.2e-10,
    "width": 1.7644e-08, "vpin": 0.41, "rpin": 7.2e4, "hysteresis": 1.3e-3,
}
PARAMETERS = "* corner ss_cold temp -40 vdd 1.62\n" + model.Parameters(**VALUES).spice()


def test_conditions_of_a_parameter_file(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(PARAMETERS)
    corner, temp, vdd, values = records.conditions(path)
    assert (corner, temp, vdd) == ("ss_cold", -40.0, 1.62)
    assert values == pytest.approx(VALUES, rel=1e-9)


@pytest.mark.parametrize(
    "text",
    [
        PARAMETERS.splitlines()[1] + "\n",
        PARAMETERS.replace(" hysteresis=0.0013", ""),
        PARAMETERS.replace(" vpin=0.41", " vpin=0.41 vpin=0.42"),
        PARAMETERS + PARAMETERS.splitlines()[1] + "\n",
        "",
    ],
)
def test_conditions_refuse_a_file_without_conditions_or_a_parameter(tmp_path, text):
    path = tmp_path / "parameters.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        records.conditions(path)
