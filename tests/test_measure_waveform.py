import re

import numpy as np
import pytest

from measure import MeasureError, read


def test_ngspice_ac_columns_read_as_complex(synth):
    # written by ngspice 45 from 1 kOhm into 1 nF, ac dec 2 1k 1e7
    data = read(synth.cases / "ngspice_rc_ac.txt", required=["v(out)", "i(vin)", "m"])
    assert data.scale == "frequency"
    frequency = data["frequency"]
    assert frequency.dtype == float and frequency[0] == 1e3 and frequency.size == 9

    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-8)
    np.testing.assert_allclose(data["m"], np.abs(expected), rtol=1e-8)
    np.testing.assert_allclose(data["i(vin)"], -(1 - expected) / 1e3, rtol=1e-8)


def test_ngspice_transient_and_name_matching(synth):
    data = read(synth.cases / "ngspice_rc_tran.txt", required=["TIME", "V(OUT)", "i(Vin)"])
    assert data.scale == "time"
    assert not np.iscomplexobj(data["v(out)"])
    assert np.all(np.diff(data["time"]) > 0)
    assert data["V(In)"].max() == pytest.approx(1.0)


def test_bare_node_name_answers_to_voltage(tmp_path, synth):
    path = synth.write(tmp_path / "bare.txt", {"time": [0, 1e-9, 2e-9], "outp": [0.1, 0.2, 0.3]})
    data = read(path, required=["v(outp)"])
    np.testing.assert_allclose(data["v(outp)"], [0.1, 0.2, 0.3])


def test_repeated_time_point_keeps_the_later_row(synth):
    data = read(synth.cases / "time_repeated.txt")
    np.testing.assert_allclose(data["time"], [0, 1e-9, 2e-9])
    np.testing.assert_allclose(data["v(valid)"], [1.8, 1.7, 0.0])


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.txt", "file not found"),
        ("empty.txt", "empty"),
        ("no_header.txt", "no header"),
        ("truncated_row.txt", "line 5 has 3 values, expected 4"),
        ("nan_value.txt", "non-finite value in 'v(outp)' at line 3"),
        ("unparsable.txt", "line 4: cannot parse '9.1000000000e-0l'"),
        ("time_backwards.txt", "time goes backwards at line 4"),
    ],
)
def test_garbled_files_fail_clearly(synth, case, message):
    with pytest.raises(MeasureError, match=re.escape(message)) as failure:
        read(synth.cases / case)
    assert case in str(failure.value)


def test_missing_column_is_named(synth):
    with pytest.raises(MeasureError, match=r"missing column v\(dcf\)"):
        read(synth.cases / "time_repeated.txt", required=["v(outp)", "v(dcf)"])


def test_infinite_value_fails(tmp_path, synth):
    path = synth.write(tmp_path / "inf.txt", {"time": [0, 1e-9, 2e-9], "v(outp)": [0.1, np.inf, 0.3]})
    with pytest.raises(MeasureError, match="non-finite"):
        read(path)


def test_repeated_frequency_fails(tmp_path, synth):
    path = synth.write(tmp_path / "ac.txt", {"frequency": [1.0, 10.0, 10.0], "v(y)": np.ones(3, dtype=complex)})
    with pytest.raises(MeasureError, match="frequency repeats"):
        read(path)


def test_scale_per_vector_fails(tmp_path):
    path = tmp_path / "noss.txt"
    path.write_text(" frequency v(x) v(x) frequency v(y) v(y)\n 1 1 0 1 2 0\n 10 1 0 10 2 0\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read(path)
