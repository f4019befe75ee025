import pytest

from measure import records
from measure.waveform import MeasureError

PARAMETERS = (
    "* corner ss_cold temp -40 vdd 1.62\n"
    ".param model_cdv=1.1245e-12 model_td=3.3371e-08 model_leakage=-6.5e-13 model_width=1.7644e-08\n"
)


def test_conditions_of_a_parameter_file(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(PARAMETERS)
    corner, temp, vdd, values = records.conditions(path)
    assert (corner, temp, vdd) == ("ss_cold", -40.0, 1.62)
    assert values == {"cdv": 1.1245e-12, "td": 3.3371e-08, "leakage": -6.5e-13, "width": 1.7644e-08}


@pytest.mark.parametrize(
    "text",
    [PARAMETERS.splitlines()[1] + "\n", PARAMETERS.replace(" model_width=1.7644e-08", ""), ""],
)
def test_conditions_refuse_a_file_without_conditions_or_a_parameter(tmp_path, text):
    path = tmp_path / "parameters.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        records.conditions(path)
