import numpy as np
import pytest

from measure.raw import RawError, read_raw
from synthetic import write_raw, write_transient


# ngspice files

def test_ngspice_binary_and_ascii_agree(ngspice):
    folder = ngspice("sines.sp")
    (binary,) = read_raw(folder / "function.raw")
    (ascii,) = read_raw(folder / "function_ascii.raw")

    assert binary.plotname == "Transient Analysis" and not binary.complex
    assert binary.names == ascii.names
    assert binary.names[0] == "time" and len(binary.scale) > 1000
    for name in binary.names:
        np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-30)

    assert binary.scale[-1] == pytest.approx(24e-9)
    assert binary["v(inp)"].max() == pytest.approx(1.0, abs=1e-3)
    assert binary["V(XLOAD.INNER)"] == pytest.approx(1.8 * 60 / 270)
    assert binary["i(vdda)"] == pytest.approx(-1.8 / 270)
    assert binary.types[binary.names.index("i(vdda)")] == "current"


@pytest.mark.parametrize("filename", ["both.raw", "both_ascii.raw"])
def test_ngspice_transient_and_ac_plots(ngspice, filename):
    folder = ngspice("sines.sp")
    transient, ac = read_raw(folder / filename)

    assert not transient.complex and transient.names[0] == "time"
    assert ac.complex and ac.plotname == "AC Analysis"
    np.testing.assert_allclose(ac["frequency"].real, np.linspace(1e6, 1e9, 4))
    assert np.all(ac["frequency"].imag == 0)
    assert ac["v(vdda)"] == pytest.approx(0)


@pytest.mark.parametrize("filename", ["function.raw", "function_ascii.raw", "both.raw"])
@pytest.mark.parametrize("cut", [1, 8, 5000])
def test_ngspice_file_cut_short_fails(ngspice, tmp_path, filename, cut):
    content = (ngspice("sines.sp") / filename).read_bytes()
    if filename.endswith("ascii.raw"):
        content = content.rstrip(b"\n")
    short = tmp_path / "short.raw"
    short.write_bytes(content[:-cut])
    with pytest.raises(RawError):
        read_raw(short)


# synthetic files

def small_plot():
    time = np.linspace(0, 1e-9, 11)
    return {"time": time, "v(a)": np.sin(time * 1e9), "i(vdd)": -1e-3 * np.ones(11)}


@pytest.mark.parametrize("ascii", [False, True])
def test_round_trip_real_and_complex(tmp_path, ascii):
    vectors = small_plot()
    frequency = np.array([1e6, 1e7, 1e8])
    response = np.array([1 + 2j, -0.5j, 3.0])
    path = write_raw(tmp_path / "two.raw", [
        ("Transient Analysis", [(name, "voltage", values) for name, values in vectors.items()]),
        ("AC Analysis", [
            ("frequency", "frequency", frequency + 0j),
            ("v(out)", "voltage", response),
        ]),
    ], ascii)

    transient, ac = read_raw(path)
    np.testing.assert_allclose(transient["V(A)"], vectors["v(a)"], rtol=1e-15)
    np.testing.assert_allclose(ac["v(out)"], response, rtol=1e-15)
    np.testing.assert_array_equal(ac.scale.real, frequency)
    assert "v(out)" in ac and "v(a)" not in ac


def test_missing_vector_fails(tmp_path):
    (plot,) = read_raw(write_transient(tmp_path / "a.raw", small_plot()))
    with pytest.raises(RawError, match="v\\(nothing\\)"):
        plot["v(nothing)"]


@pytest.mark.parametrize("ascii", [False, True])
def test_nan_fails(tmp_path, ascii):
    vectors = small_plot()
    vectors["v(a)"][4] = np.nan
    with pytest.raises(RawError, match="NaN"):
        read_raw(write_transient(tmp_path / "a.raw", vectors, ascii))


GARBLES = {
    "points not a number": (b"No. Points: 11", b"No. Points: 1l"),
    "unknown flag": (b"Flags: real", b"Flags: real forward"),
    "complex flag on real data": (b"Flags: real", b"Flags: complex"),
    "more points than data": (b"No. Points: 11", b"No. Points: 12"),
    "variable index out of order": (b"\t1\tv(a)", b"\t2\tv(a)"),
    "repeated name": (b"\t2\ti(vdd)", b"\t2\tV(A)"),
    "no variables line": (b"Variables:\n", b""),
    "unknown header line": (b"Plotname:", b"Plotnme:"),
    "missing title": (b"Title: orrmill measure test\n", b""),
    "unknown data marker": (b"Binary:", b"Binaries:"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_header_fails(tmp_path, garble):
    path = write_transient(tmp_path / "a.raw", small_plot())
    old, new = GARBLES[garble]
    content = path.read_bytes()
    assert content.count(old) == 1
    path.write_bytes(content.replace(old, new))
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_ascii_value_fails(tmp_path):
    path = write_transient(tmp_path / "a.raw", small_plot(), ascii=True)
    content = path.read_bytes().replace(b"\t-1.000000000000000e-03", b"\t-1.0000x0e-03", 1)
    path.write_bytes(content)
    with pytest.raises(RawError):
        read_raw(path)


def test_bytes_after_data_fail(tmp_path):
    path = write_transient(tmp_path / "a.raw", small_plot())
    path.write_bytes(path.read_bytes() + b"\x00" * 8)
    with pytest.raises(RawError):
        read_raw(path)


def test_empty_or_absent_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")
