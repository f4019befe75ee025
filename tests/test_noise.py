import numpy as np
import pytest

from measure import noise
from measure.waveform import MeasureError

RAW = """Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise.m.xmirror.x0.msky130_fd_pr__nfet_01v8\tvoltage-density
\t3\tonoise.m.xmirror.x0.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+02
\t2.000000e-13
\t3.000000e-06
\t3.000000e-06
\t4.000000e-06
 1\t1.000000e+03
\t1.000000e-13
\t1.000000e-06
\t0.500000e-06
\t2.000000e-06
"""


def test_white_noise_gives_the_window_average():
    frequency = np.logspace(-3, 9, 20001)
    density = np.full_like(frequency, 1e-13)
    expected = noise.GAIN * np.sqrt(1e-26 * noise.WINDOW / 2)
    assert noise.count_sigma(frequency, density) == pytest.approx(expected, rel=0.02)


def test_noise_above_the_window_rate_is_averaged_out():
    frequency = np.logspace(5, 7, 2001)
    density = np.full_like(frequency, 1e-13)
    assert noise.count_sigma(frequency, density) < 0.05 * noise.GAIN * np.sqrt(1e-26 * noise.WINDOW / 2)


def test_raw_file_and_block_sum(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert list(vectors["frequency"]) == [100, 1000]
    assert list(noise.block_density(vectors, "xmirror")) == pytest.approx([3e-6, 1e-6])
    with pytest.raises(MeasureError):
        noise.block_density(vectors, "xota")


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t1.000000e-13\n", ""))
    with pytest.raises(MeasureError):
        noise.read_raw(path)
