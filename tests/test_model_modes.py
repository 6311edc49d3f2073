import numpy as np
import pytest

from measure import common
from model import bench, fit

SPAN = np.linspace(1e9, 12e9, 221)
BAND = (3.1e9, 4.8e9)
HIGH_POLES = {"gain": 18.0, "f_low": 2.4e9, "q_low": 1.2, "f_high": 4.1e9, "q_high": 2.6}


# LOW-GAIN BAND FIT
def test_gain_ratio_comes_back():
    response = fit.bandpass(SPAN, **{**HIGH_POLES, "gain": 4.5})
    result = fit.gain_ratio(SPAN, response, HIGH_POLES, BAND)
    assert result["gain"] == pytest.approx(4.5, rel=1e-9)
    assert result["f_high"] == HIGH_POLES["f_high"]
    assert result["max_error_db"] < 1e-9


def test_gain_ratio_reports_a_shape_it_cannot_follow():
    response = fit.bandpass(SPAN, **{**HIGH_POLES, "gain": 4.5, "f_high": 4.6e9})
    assert fit.gain_ratio(SPAN, response, HIGH_POLES, BAND)["max_error_db"] > 0.5


def test_garbled_gain_ratio_input_fails():
    with pytest.raises(fit.FitError):
        fit.gain_ratio(SPAN, np.full(SPAN.size, np.nan), HIGH_POLES, BAND)
    with pytest.raises(fit.FitError):
        fit.gain_ratio(SPAN, np.zeros(SPAN.size), HIGH_POLES, BAND)


def test_pole_fit_keeps_the_ratio_for_a_scaled_response():
    response = fit.bandpass(SPAN, **{**HIGH_POLES, "gain": 4.5})
    result = fit.pole_fit(SPAN, response, BAND, HIGH_POLES)
    assert result["kind"] == "ratio"
    assert result["gain"] == pytest.approx(4.5, rel=1e-9)


def test_pole_fit_keeps_new_poles_for_a_new_shape():
    truth = {"gain": 4.5, "f_low": 2.9e9, "q_low": 1.8, "f_high": 4.6e9, "q_high": 1.4}
    result = fit.pole_fit(SPAN, fit.bandpass(SPAN, **truth), BAND, HIGH_POLES)
    assert result["kind"] == "poles"
    assert result["f_high"] == pytest.approx(4.6e9, rel=0.01)


def test_pole_fit_without_reference_is_band_poles():
    result = fit.pole_fit(SPAN, fit.bandpass(SPAN, **HIGH_POLES), BAND)
    assert result["kind"] == "poles"
    assert result["gain"] == pytest.approx(18.0, rel=0.01)


# NOISE SCALING
def test_scaled_density_gives_the_target():
    # F = floor + density / 1e-19, so the figure is known for any density
    floor = 1.093

    def figure(density):
        return 10 * np.log10(floor + density / 1e-19)

    density = fit.scaled_density(3e-19, 7.6, figure(3e-19), figure(0.0))
    assert figure(density) == pytest.approx(7.6, abs=1e-9)
    assert density == pytest.approx((10**0.76 - floor) * 1e-19)


def test_scaled_density_under_the_floor_fails():
    with pytest.raises(fit.FitError):
        fit.scaled_density(3e-19, 0.2, 5.0, 0.39)
    with pytest.raises(fit.FitError):
        fit.scaled_density(3e-19, 5.0, 0.39, 0.39)


# OFF CURRENT
def off_record(folder, t_off=20e-9, stop=1.82e-6, step=20e-9, current=None, steps_text=None):
    time = np.concatenate([[0.0, t_off], np.arange(t_off + step, stop, step), [stop]])
    current = current or (lambda t: np.where(t <= t_off, 22e-3, 1.8e-12 / np.maximum(t - t_off, 1e-12)))
    rows = "".join(f"{t:.12e} {-value:.12e}\n" for t, value in zip(time, current(time)))
    (folder / "off.dat").write_text("time i(vsupply)\n" + rows)
    (folder / "steps.txt").write_text(steps_text if steps_text is not None else f"t_off {t_off:.12g}\n")


def test_off_current_averages_the_window(tmp_path):
    off_record(tmp_path, step=1e-9)
    # 1.8 pC / t averaged from 1.7 to 1.8 us after the fall is 1.8e-12 ln(18/17) / 100 ns
    expected = 1.8e-12 * np.log(1.8 / 1.7) / 100e-9
    assert bench.read_off_current(tmp_path) == pytest.approx(expected, rel=1e-3)


def test_off_current_follows_the_fall_time(tmp_path):
    # 1 uA from 1.74 us on, so only a window that starts 1.7 us after a fall at 50 ns sees it alone
    off_record(tmp_path, t_off=50e-9, stop=1.85e-6, step=1e-9, current=lambda t: np.where(t < 1.74e-6, 5e-6, 1e-6))
    assert bench.read_off_current(tmp_path) == pytest.approx(1e-6, rel=1e-6)


def test_short_off_record_fails(tmp_path):
    off_record(tmp_path, stop=1.0e-6)
    with pytest.raises(common.MeasureError):
        bench.read_off_current(tmp_path)


def test_off_record_without_steps_fails(tmp_path):
    off_record(tmp_path, steps_text="t_on 2e-6\n")
    with pytest.raises(common.MeasureError):
        bench.read_off_current(tmp_path)
    (tmp_path / "steps.txt").unlink()
    with pytest.raises(common.MeasureError):
        bench.read_off_current(tmp_path)


def test_garbled_off_record_fails(tmp_path):
    off_record(tmp_path)
    (tmp_path / "off.dat").write_text("time i(vsupply)\n0 -0.022\n2e-8 x\n")
    with pytest.raises(common.MeasureError):
        bench.read_off_current(tmp_path)


# MODES AND DECKS
def test_low_gain_tone_is_ten_db_up():
    assert bench.LOW.tone_emf == pytest.approx(0.02 * np.sqrt(10))
    assert bench.HIGH.tone_emf == pytest.approx(bench.TONE_EMF)
    assert bench.HIGH.overrides(whole=True) == {}
    assert bench.LOW.overrides() == {"gain_lo": 1}
    assert bench.LOW.overrides(whole=True) == {"gain_lo": 1, "tone_dbm": -20.0}


def test_overrides_reach_every_param_line(tmp_path):
    bench.compose("benches/twotone.sp", tmp_path, tmp_path / "header.spice", overrides=bench.LOW.overrides(whole=True))
    text = (tmp_path / "run.sp").read_text()
    assert "gain_lo=0" not in text
    assert text.count("gain_lo=1") == 2  # benches/modes.inc and the deck's own line
    assert "tone_dbm=-20" in text


def test_unknown_override_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.compose("benches/noise.sp", tmp_path, tmp_path / "header.spice", overrides={"gain_low": 1})


def test_model_decks_take_the_model_feed(tmp_path):
    bench.compose("benches/model_off.sp", tmp_path, tmp_path / "header.spice", model=True)
    text = (tmp_path / "run.sp").read_text()
    assert "Xfeed vdd_pin iref model_reference" in text
    assert "reference.inc" not in text
    assert "lna_model.spice" in text


def test_block_overrides_of_high_gain_are_the_decks_own():
    for deck in ("benches/model_cg.sp", "benches/model_gain.sp"):
        text = (bench.ROOT / deck).read_text()
        assert ".param tone_low=3.95e9 tone_high=4.05e9 tran_step=8p tran_stop=25n" in text
    assert bench.HIGH.block_overrides() == {
        "tone_low": 3.95e9, "tone_high": 4.05e9, "tran_step": 8e-12, "tran_stop": pytest.approx(25e-9)
    }


def test_low_gain_block_tones_fill_their_window():
    low, high = bench.LOW.block_tones
    for frequency in (low, high, 2 * low - high, 2 * high - low):
        cycles = frequency * bench.LOW.block_window
        assert cycles == pytest.approx(round(cycles), abs=1e-9)
    steps = bench.LOW.block_window / bench.LOW.block_step
    assert steps == pytest.approx(round(steps), abs=1e-9)


@pytest.mark.parametrize("mode", [bench.HIGH, bench.LOW])
def test_cubic_carried_to_the_tones_products(mode):
    # a cubic linear in frequency comes back exactly at the products of 3.99 and 4.01 GHz
    def law(frequency):
        return (1.0 - 2.0j) + (0.3 + 0.1j) * (frequency - 4e9) / 1e8

    low, high = mode.block_tones
    pair = [law(2 * low - high), law(2 * high - low)]
    for product in bench.PRODUCTS:
        assert bench.at_product(pair, product, mode.block_tones) == pytest.approx(law(product))
