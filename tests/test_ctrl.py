# ----------------------------------------------------------------------------
#  test_ctrl.py    snib_ctrl in Icarus around an ideal VCO and divider
# ----------------------------------------------------------------------------

import pytest

import icarus
import trim

BENCH = icarus.ROOT / "tests" / "rtl" / "ctrl_tb.sv"
STEP = 33.3e6


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return icarus.compile_bench(BENCH, tmp_path_factory.mktemp("ctrl"))


def simulate(image, *plusargs):
    values = icarus.run(image, *plusargs)
    for key in ("lock", "band", "trim", "cal_fail", "unknown"):
        assert key in values, "testbench printed no %s" % key
    assert values["unknown"] == 0
    return values


# ----------------------------------------------------------------------------
#  Calibration
# ----------------------------------------------------------------------------

def test_calibration_locks(image):
    values = simulate(image)
    assert values["lock"] == 1
    assert values["cal_fail"] == 0
    assert values["band"] == 8
    assert values["trim"] == trim.code(values["n_lo"], values["n_hi"])
    assert 30.0 < values["lock_time_us"] < 40.0


@pytest.mark.parametrize("f_top, band", [
    # 3.2 GHz just under band 7, with band 7 kept last by the search
    (3.2e9 + 7 * STEP + 5e6, 7),
    (3.2e9 + 8 * STEP - 5e6, 8),
    # band 7 tried last and dropped, band 6 measured again
    (3.21e9 + 6 * STEP, 6),
    (3.225e9 + 6 * STEP, 7),
])
def test_nearest_band(image, f_top, band):
    values = simulate(image, "f_top=%g" % f_top)
    assert values["band"] == band
    assert values["lock"] == 1


@pytest.mark.parametrize("f_top, band", [(3.19e9, 0), (3.21e9 + 15 * STEP, 15)])
def test_end_band_within_a_step_locks(image, f_top, band):
    values = simulate(image, "f_top=%g" % f_top)
    assert (values["band"], values["lock"], values["cal_fail"]) == (band, 1, 0)


@pytest.mark.parametrize("f_top, band", [(3.0e9, 0), (4.0e9, 15)])
def test_end_band_beyond_a_step_fails(image, f_top, band):
    values = simulate(image, "f_top=%g" % f_top)
    assert (values["band"], values["lock"], values["cal_fail"]) == (band, 0, 1)
    assert values["cp_en"] == 0


def test_span_miss_moves_one_band(image):
    # curvature lifts both trim points, so band 8's window misses the
    # quarter span and band 9 is trimmed instead
    values = simulate(image, "bow=187.5e6", "f_top=3.4564e9")
    assert (values["band"], values["lock"], values["cal_fail"]) == (9, 1, 0)
    assert values["trim"] == trim.code(values["n_lo"], values["n_hi"])
    assert values["lock_time_us"] < 50.0


def test_second_miss_with_codes_out_of_range_fails(image):
    # a 48 MHz span asks for code 20 in bands 7 and 8
    values = simulate(image, "kvco=60e6", "f_top=3.44975e9")
    assert (values["lock"], values["cal_fail"]) == (0, 1)


# Steps of 50 MHz against a 76 MHz span leave 3.2 GHz outside the middle half
# of bands 7 and 8 at these tops. The search ends on band 7, then band 8 is
# trimmed too. The deeper of the two is kept.
@pytest.mark.parametrize("f_top, band", [
    # 21 steps inside band 7, 12 inside band 8
    (3.572e9, 7),
    # 16 inside band 7, 17 inside band 8
    (3.576e9, 8),
])
def test_second_miss_keeps_the_deeper_band(image, f_top, band):
    values = simulate(image, "f_step=50e6", "f_top=%g" % f_top)
    assert (values["band"], values["lock"], values["cal_fail"]) == (band, 1, 0)
    # D = 97 in both bands: 8 + (2 (1638 - 1552) + 52) // 104
    assert values["trim"] == 10
    assert values["lock_time_us"] < 50.0


def test_bands_that_do_not_overlap_fail(image):
    # 90 MHz steps against a 76 MHz span leave 3.2 GHz in neither band
    values = simulate(image, "f_step=90e6", "f_top=3.87e9")
    assert (values["lock"], values["cal_fail"]) == (0, 1)


# ----------------------------------------------------------------------------
#  Broken VCO or divider
# ----------------------------------------------------------------------------

def test_stalled_vco_fails(image):
    values = simulate(image, "stall=1")
    assert (values["lock"], values["cal_fail"], values["cp_en"]) == (0, 1, 0)
    assert values["lock_rises"] == 0


@pytest.mark.parametrize("ring_hz", [3.3e9, 3.21e9, 3.2e9])
def test_free_running_divider_fails(image, ring_hz):
    values = simulate(image, "ring_hz=%g" % ring_hz)
    assert (values["lock"], values["cal_fail"]) == (0, 1)
    assert values["lock_rises"] == 0


# ----------------------------------------------------------------------------
#  Reference and lock loss
# ----------------------------------------------------------------------------

def test_reset_without_reference(image):
    values = simulate(image, "no_ref=1", "run_us=5")
    assert (values["lock"], values["en"], values["cp_en"]) == (0, 0, 0)
    values = simulate(image, "no_ref=1", "start_ref_us=5", "run_us=50")
    assert values["lock"] == 1
    assert values["lock_time_us"] < 40.0


def test_watchdog_clamps_and_recalibrates(image):
    values = simulate(image, "stop_ref_us=40", "start_ref_us=45", "run_us=90")
    assert values["stopped_lock"] == 0
    assert values["stopped_cp_en"] == 0
    assert (values["stopped_cal_mid"], values["stopped_cal_lo"], values["stopped_cal_hi"]) == (1, 0, 0)
    assert values["lock"] == 1
    assert values["lock_rises"] == 2
    assert values["lock_time_us"] < 40.0


def test_loss_of_lock_without_recalibration(image):
    values = simulate(image, "drift_us=40", "run_us=90")
    assert (values["lock"], values["loss_of_lock"], values["lock_rises"]) == (0, 1, 1)


def test_loss_of_lock_recalibrates(image):
    values = simulate(image, "scenario=recal", "drift_us=40", "drift_hz=90e6", "run_us=90")
    assert (values["lock"], values["loss_of_lock"], values["lock_rises"]) == (1, 1, 2)
    assert values["band"] == 10


# ----------------------------------------------------------------------------
#  Registers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def registers(image):
    return simulate(image, "scenario=registers", "run_us=100")


def test_register_write_read(registers):
    assert registers["id"] == 0x53
    assert registers["ctrl_written"] == 0x02


def test_rejected_frames_change_nothing(registers):
    assert "state_before" in registers and "state_after" in registers
    assert registers["state_after"] == registers["state_before"]
    assert registers["id_after"] == 0x53
    assert registers["status_early"] == 0


def test_status_and_codes_read_back(registers):
    assert registers["status_locked"] == 0x03
    assert registers["band_read"] == registers["band_out"]
    assert registers["trim_read"] == registers["trim_out"]
    assert registers["kmeas"] == registers["kmeas_expected"]
    assert registers["count_low"] + 256 * registers["count_high"] == 512


def test_manual_mode(registers):
    assert (registers["manual_band"], registers["manual_trim"]) == (8, 9)
    assert registers["manual_band_read"] == 8
    assert (registers["restart_lock"], registers["restart_cp_en"]) == (0, 0)
    assert registers["status_manual"] == 0x03
    assert registers["manual_trim_final"] == 10


def test_loss_of_lock_clears_on_read(registers):
    assert registers["status_lost"] == 0x0a
    assert registers["status_reread"] == 0x02
    assert registers["status_relocked"] == 0x03
