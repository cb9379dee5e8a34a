import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure import waveform
from tests import rawwriter

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.mark.parametrize("binary", [True, False])
def test_real_record_reads_back(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    path = rawwriter.write(tmp_path / "a.raw", "Transient Analysis", {"time": time, "v(outp)": 2 * time, "i(vdd)": -time}, binary)
    plot = waveform.read_plot(path, "Transient")
    assert np.allclose(plot.scale, time)
    assert np.allclose(plot["outp"], 2 * time)
    assert np.allclose(plot["v(outp)"], 2 * time)
    assert np.allclose(plot["i(vdd)"], -time)


@pytest.mark.parametrize("binary", [True, False])
def test_complex_record_keeps_its_phase(tmp_path, binary):
    frequency = np.array([1.0, 10.0, 100.0])
    gain = np.array([1 + 2j, -3 + 0.5j, 0.25 - 4j])
    path = rawwriter.write(tmp_path / "b.raw", "AC Analysis", {"frequency": frequency, "v(rep)": gain}, binary)
    plot = waveform.read_plot(path, "AC")
    assert np.allclose(plot.scale, frequency)
    assert np.allclose(plot["rep"], gain)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        waveform.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(waveform.WaveformError, match="empty"):
        waveform.read(tmp_path / "empty.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "garbled.raw").write_text("this is not a waveform\nat all\n")
    with pytest.raises(waveform.WaveformError, match="garbled"):
        waveform.read(tmp_path / "garbled.raw")


def test_cut_short_binary_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    path = rawwriter.write(tmp_path / "c.raw", "Transient Analysis", {"time": time, "v(x)": time})
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(waveform.WaveformError, match="cut short"):
        waveform.read(path)


def test_cut_short_ascii_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    path = rawwriter.write(tmp_path / "d.raw", "Transient Analysis", {"time": time, "v(x)": time}, binary=False)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(waveform.WaveformError, match="cut short"):
        waveform.read(path)


def test_non_finite_values_fail(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = rawwriter.write(tmp_path / "e.raw", "Transient Analysis", {"time": time, "v(x)": [0, 1, np.nan, 1, 0]})
    with pytest.raises(waveform.WaveformError, match="not finite"):
        waveform.read(path)


def test_absent_variable_is_named(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    plot = waveform.read_plot(rawwriter.write(tmp_path / "f.raw", "Transient Analysis", {"time": time, "v(x)": time}), "Transient")
    with pytest.raises(waveform.WaveformError, match="no variable outp"):
        plot["outp"]


def test_wrong_analysis_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = rawwriter.write(tmp_path / "g.raw", "Transient Analysis", {"time": time, "v(x)": time})
    with pytest.raises(waveform.WaveformError, match="no AC analysis"):
        waveform.read_plot(path, "AC")


def test_two_plots_in_one_file_keep_their_order(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    first = rawwriter.write(tmp_path / "first.raw", "AC Analysis", {"frequency": frequency, "v(rep)": [1j, 2j, 3j]})
    second = rawwriter.write(tmp_path / "second.raw", "AC Analysis", {"frequency": frequency, "v(rep)": [4, 5, 6 + 0j]}, binary=False)
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + second.read_bytes())
    plots = waveform.read_plots(both, "AC")
    assert len(plots) == 2
    assert np.allclose(plots[0]["rep"], [1j, 2j, 3j])
    assert np.allclose(plots[1]["rep"], [4, 5, 6])
    assert waveform.read_plot(both, "AC") is not None and np.allclose(waveform.read_plot(both, "AC")["rep"], [4, 5, 6])


def test_time_running_backwards_fails(tmp_path):
    time = np.array([0.0, 2e-10, 1e-10, 3e-10])
    path = rawwriter.write(tmp_path / "h.raw", "Transient Analysis", {"time": time, "v(x)": time})
    with pytest.raises(waveform.WaveformError, match="runs backwards"):
        waveform.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = rawwriter.write(tmp_path / "i.raw", "Transient Analysis", {"time": time, "v(x)": time + 1}, binary=False)
    path.write_text(path.read_text().replace("1.000000000500000e+00", "1.0000x0000500000e+00"))
    with pytest.raises(waveform.WaveformError, match="garbled"):
        waveform.read(path)


def test_file_of_blank_lines_fails(tmp_path):
    (tmp_path / "blank.raw").write_text("\n\n  \n")
    with pytest.raises(waveform.WaveformError, match="empty"):
        waveform.read(tmp_path / "blank.raw")


@pytest.fixture(scope="module")
def written_by_ngspice(tmp_path_factory):
    """Every kind of raw file that the benches write, from an RC low-pass (1 kOhm, 159.155 pF) in ngspice."""
    folder = tmp_path_factory.mktemp("ngspice")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "raw_kinds.sp", folder)
    subprocess.run([ngspice, "-b", "raw_kinds.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_ngspice_transient_reads_as_the_rc_step(written_by_ngspice, name):
    plot = waveform.read_plot(written_by_ngspice / name, "Transient")
    # the step's 1 ns edge is centred at 0.5 ns
    assert np.interp(159.155e-9 + 0.5e-9, plot.scale, plot["out"]) == pytest.approx(1 - np.exp(-1), abs=1e-3)
    assert plot["in"][-1] == pytest.approx(1.0)


def test_ngspice_appended_ac_runs_read_as_two(written_by_ngspice):
    plots = waveform.read_plots(written_by_ngspice / "ac_two.raw", "AC")
    assert [plot.scale.size for plot in plots] == [51, 101]
    for plot in plots:
        assert plot.complex
        pole = np.interp(1e6, plot.scale, np.abs(plot["out"]))
        assert pole == pytest.approx(1 / np.sqrt(2), abs=2e-3)
        pole = np.argmin(np.abs(plot.scale - 1e6))
        assert np.angle(plot["out"][pole], deg=True) == pytest.approx(-45.0, abs=0.1)


def test_ngspice_ascii_ac_matches_binary(written_by_ngspice):
    ascii_plot = waveform.read_plot(written_by_ngspice / "ac_ascii.raw", "AC")
    binary_plot = waveform.read_plots(written_by_ngspice / "ac_two.raw", "AC")[1]
    assert np.allclose(ascii_plot["out"], binary_plot["out"], rtol=1e-12)


def test_ngspice_noise_reads_as_kt_over_c(written_by_ngspice):
    total = waveform.read_plot(written_by_ngspice / "noise.raw", "Integrated")
    spectrum = waveform.read_plot(written_by_ngspice / "noise.raw", "Noise Spectral")
    # kT/C at 27 C, less the 0.7 % of power that lies outside 1 kHz to 100 MHz
    expected = np.sqrt(1.380649e-23 * 300.15 / 159.155e-12 * (np.arctan(100) - np.arctan(1e-3)) / (np.pi / 2))
    assert total["onoise_total"][0] == pytest.approx(expected, rel=2e-3)
    assert spectrum.scale[0] == pytest.approx(1e3)
    assert spectrum["onoise_spectrum"][0] == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3), rel=1e-3)
