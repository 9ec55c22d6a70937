# ---------------------------------------------------------------------------
# report.py  --  figures of the model at one corner
# ---------------------------------------------------------------------------

from . import amplifier, common_mode, spectrum


def figures(values):
    sampled = spectrum.model_sndr(values)
    slow_hz, share = common_mode.doublet(values)
    return [
        ("settle_model_ns", amplifier.model_settle_time(values) * 1e9, "{:.3f}"),
        ("gbw_mhz", amplifier.gbw_hz(values) / 1e6, "{:.1f}"),
        ("crossover_mhz", amplifier.crossover_hz(values) / 1e6, "{:.1f}"),
        ("slew1_v_per_ns", amplifier.slew_stage1(values) / 1e9, "{:.4f}"),
        ("slew2_v_per_ns", amplifier.slew_stage2(values) / 1e9, "{:.4f}"),
        ("gain_error_pct", amplifier.static_gain_error(values) * 100, "{:.3f}"),
        ("cm_slow_pole_mhz", slow_hz / 1e6, "{:.2f}"),
        ("cm_slow_share", share, "{:.3f}"),
        ("noise_white_nv", values["noise_white_v2hz"] ** 0.5 * 1e9, "{:.2f}"),
        ("noise_corner_khz", values["noise_corner_hz"] / 1e3, "{:.1f}"),
        ("sndr_db", sampled["sndr_db"], "{:.2f}"),
        ("snr_db", sampled["snr_db"], "{:.2f}"),
        ("thd_db", sampled["thd_db"], "{:.2f}"),
        ("driver_noise_uv", sampled["driver_noise_uv"], "{:.1f}"),
        ("ktc_noise_uv", sampled["ktc_noise_uv"], "{:.1f}"),
    ]


def high_figures(values):
    """Loop and step of the high range, whose noise and static transfer the
    model does not hold."""
    return [
        ("settle_high_model_ns", amplifier.model_settle_time(values) * 1e9, "{:.3f}"),
        ("feedback_high", values["feedback"], "{:.4f}"),
        ("gbw_high_mhz", amplifier.gbw_hz(values) / 1e6, "{:.1f}"),
        ("crossover_high_mhz", amplifier.crossover_hz(values) / 1e6, "{:.1f}"),
    ]
