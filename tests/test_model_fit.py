import numpy as np
import pytest

from measure import common
from model import bench, fit

BAND = np.linspace(3.1e9, 4.8e9, 35)


@pytest.mark.parametrize(
    "frequency, truth, band",
    [
        (BAND, {"gain": 7.5, "f_low": 3.4e9, "q_low": 2.2, "f_high": 4.5e9, "q_high": 1.6}, None),
        (
            np.linspace(1e9, 12e9, 221),
            {"gain": 18.0, "f_low": 2.4e9, "q_low": 1.2, "f_high": 4.1e9, "q_high": 2.6},
            (3.1e9, 4.8e9),
        ),
    ],
)
def test_band_poles_come_back(frequency, truth, band):
    result = fit.band_poles(frequency, fit.bandpass(frequency, **truth), band)
    assert result["max_error_db"] < 0.01
    for name, value in truth.items():
        assert result[name] == pytest.approx(value, rel=0.01)


def test_band_poles_stay_near_the_band():
    # a narrow pair at 1 GHz under a broad one, which a free fit on the band alone follows
    span = np.linspace(1e9, 12e9, 221)
    sharp = {"gain": 1.85e4, "f_low": 1.06e9, "q_low": 690.0, "f_high": 4.12e9, "q_high": 2.57}
    response = fit.bandpass(span, **sharp)
    result = fit.band_poles(span, response, (3.1e9, 4.8e9))
    for name in ("q_low", "q_high"):
        assert fit.Q_RANGE[0] <= result[name] <= fit.Q_RANGE[1] * (1 + 1e-6)
    assert result["f_low"] >= 3.1e9 / 2 * (1 - 1e-6)
    fitted = np.abs(fit.bandpass(span, *(result[key] for key in ("gain", "f_low", "q_low", "f_high", "q_high"))))
    inside = (span >= 3.1e9) & (span <= 4.8e9)
    assert fitted[~inside].max() < fitted[inside].max()


def test_port_network_comes_back():
    truth = (22.0, 15.0, 0.4e-9, 3.2e-12)
    result = fit.port_network(BAND, fit.port_impedance(BAND, *truth))
    assert result["max_error_ohm"] < 0.05


def test_parallel_rlc_comes_back():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    result = fit.parallel_rlc(frequency, fit.parallel_rlc_admittance(frequency, 280.0, 2.8e-9, 0.19e-12))
    assert result == pytest.approx({"r": 280.0, "l": 2.8e-9, "c": 0.19e-12}, rel=1e-6)


def test_active_admittance_fails():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    with pytest.raises(fit.FitError):
        fit.parallel_rlc(frequency, -fit.parallel_rlc_admittance(frequency, 280.0, 2.8e-9, 0.19e-12))


def two_tone(k3, gain, drive, low=3.95e9, high=4.05e9, window=20e-9, points=5000):
    time = np.arange(points) * window / points
    phase = np.exp(1j * np.pi / 7)
    x = drive * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.4))

    # A quadrature cubic: the in-phase part acts on x^3, the quadrature part on its
    # Hilbert pair, which is exact for the products near the tones. The last line turns
    # every phasor by the same angle, as a filter after the cubic would.
    cube = x**3
    spectrum = np.fft.rfft(cube)
    spectrum[1:] *= -1j
    hilbert = np.fft.irfft(spectrum, points)
    y = abs(gain) * (x + k3.real * cube - k3.imag * hilbert)
    y = np.real(np.fft.irfft(np.fft.rfft(y) * phase, points))
    return common.phasors(y, window, [low, high, 2 * low - high, 2 * high - low])


def test_complex_cubic_comes_back():
    # The tones' own compression, 9/4 k3 A^2, is left in the gain, 0.1 % here.
    k3 = -0.8 + 0.35j
    low, high = fit.cubic(*two_tone(k3, 3.0, 0.02), 0.02)
    assert low == pytest.approx(k3, rel=2e-3)
    assert high == pytest.approx(k3, rel=2e-3)


def test_cubic_needs_a_drive():
    with pytest.raises(fit.FitError):
        fit.cubic(1, 1, 0.01, 0.01, 0.0)


def test_intercept_of_a_cubic():
    # -30 dBm available is 20 mV of EMF, and a cubic that puts IM3 at -60 dBc there
    # has its intercept at -30 + 60 / 2 = 0 dBm.
    k3 = 4 / 3 * 1e-3 / 0.02**2
    assert fit.iip3_dbm(k3) == pytest.approx(0.0, abs=1e-9)


def test_polynomial_through_codes():
    current = np.array([20e-6, 90e-6, 280e-6])
    truth = np.array([-1.0 + 0.2j, 5e3 - 1e3j, 4e6 + 2e6j])
    values = fit.evaluate(truth, current)
    assert fit.polynomial(current, values, 2) == pytest.approx(truth, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.polynomial(current[:2], values[:2], 2)


def test_noise_density_gives_the_figure():
    impedance = 33.0 + 3.0j
    density = fit.noise_density(3.9, impedance)
    divider = abs(impedance / (impedance + 50)) ** 2
    factor = 1 + density / (4 * 1.380649e-23 * 290 * 50 * divider)
    assert 10 * np.log10(factor) == pytest.approx(3.9)


def test_garbled_fit_input_fails():
    with pytest.raises(fit.FitError):
        fit.band_poles(BAND, np.full(BAND.size, np.nan))


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(common.MeasureError):
        bench.block_phasors(tmp_path / "gain_twotone_4.dat", "v(rfout)")


def test_garbled_block_run_fails(tmp_path):
    path = tmp_path / "cg_twotone.dat"
    path.write_text("time v(cg_out)\n0 0.1\n4e-12 x\n")
    with pytest.raises(common.MeasureError):
        bench.block_phasors(path, "v(cg_out)")


def operating_point_table(tmp_path, monkeypatch, text):
    def fake(folder, outputs):
        (folder / "model_dc.txt").write_text(text)

    (tmp_path / "dc").mkdir()
    monkeypatch.setattr(bench, "simulate", fake)
    monkeypatch.setattr(bench, "compose", lambda *args, **kwargs: None)
    return bench.operating_points(tmp_path, tmp_path / "header.spice")


def test_short_operating_point_table_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError):
        operating_point_table(tmp_path, monkeypatch, "0 0.025 2e-05 0.0038 0.0039 0.47\n")


def test_garbled_operating_point_line_fails(tmp_path, monkeypatch):
    rows = "".join(f"{code} 0.025 2e-05 0.0038 0.0039 0.47\n" for code in range(16))
    rows = rows.replace("5 0.025", "5 Note: Starting dynamic gmin stepping")
    with pytest.raises(bench.BenchError):
        operating_point_table(tmp_path, monkeypatch, rows)


def test_full_operating_point_table_reads(tmp_path, monkeypatch):
    rows = "".join(f"{code} 0.025 {2e-5 + code * 1.7e-5:.6g} 0.0038 0.0039 0.47\n" for code in range(16))
    table = operating_point_table(tmp_path, monkeypatch, rows)
    assert table["irep"][15] == pytest.approx(2e-5 + 15 * 1.7e-5)
