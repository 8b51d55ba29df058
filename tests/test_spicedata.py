import numpy as np
import pytest

from metsdd.spicedata import DataError, read_columns, read_complex, read_figures


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    path = write(tmp_path / "a.txt", " time v(out) i(vsense)\n 0 1.2 0\n 1e-9 1.1 2e-6\n")
    data = read_columns(path, ["v(out)", "i(vsense)"])
    assert np.allclose(data["scale"], [0, 1e-9])
    assert np.allclose(data["v(out)"], [1.2, 1.1])


def test_read_complex(tmp_path):
    path = write(tmp_path / "b.txt", "frequency real(v(x)) imag(v(x))\n1 0.5 -0.5\n10 0.1 0.2\n")
    data = read_complex(path, ["v(x)"])
    assert data["v(x)"][0] == pytest.approx(0.5 - 0.5j)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "time v(out)\n",
        "time v(out)\n0 1.2\n1e-9\n",
        "time v(out)\n0 1.2\n1e-9 nan\n",
        "time v(out)\n0 1.2\n1e-9 1.x\n",
    ],
)
def test_garbled_columns_fail(tmp_path, text):
    with pytest.raises(DataError):
        read_columns(write(tmp_path / "c.txt", text), ["v(out)"])


def test_missing_file_and_column(tmp_path):
    with pytest.raises(DataError):
        read_columns(tmp_path / "none.txt", ["v(out)"])
    path = write(tmp_path / "d.txt", "time v(out)\n0 1\n1 2\n")
    with pytest.raises(DataError):
        read_columns(path, ["v(in)"])


def test_read_figures(tmp_path):
    path = write(tmp_path / "f.txt", "gain_mv_fc = 49.5\nnoise at 1 kHz\ntpeak_us = 1.02 \n")
    assert read_figures(path) == {"gain_mv_fc": 49.5, "tpeak_us": 1.02}
    with pytest.raises(DataError):
        read_figures(write(tmp_path / "g.txt", "gain = oops\n"))
