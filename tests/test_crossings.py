from rtwo import crossings


def write_logs(folder, text_of):
    for corner in crossings.CORNERS:
        for bench in crossings.FIGURES:
            text = text_of(corner, bench)
            if text is not None:
                (folder / f"{corner}_{bench}.log").write_text(text)


def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "ss_cold_tune.log"
    log.write_text("tune ss_cold: f0_ghz=12.1, f15_ghz=14.8, step78_mhz=-180, settle_ns=2\nrow tune_code0, met\n")
    values, _ = crossings.figures(log, "tune")
    assert values == {"f0_ghz": (12.1,), "f15_ghz": (14.8,), "step78_mhz": (-180.0,), "settle_ns": (2.0,)}


def test_a_range_is_read_as_its_two_ends(tmp_path):
    log = tmp_path / "ss_cold_buf.log"
    log.write_text("buf ss_cold: tap_low=-0.011..0.023, c_in_ff=26.5\n")
    values, _ = crossings.figures(log, "buf")
    assert values["tap_low"] == (-0.011, 0.023)
    assert crossings.cell(log, "buf").startswith("c_in_ff 26.5, dc_dv_ff_per_v none")


def test_report_marks_failed_missing_and_absent_runs(tmp_path):
    def text_of(corner, bench):
        if corner == "ss_hot" and bench == "tune":
            return "tune ss_hot: the post of bench tune exited with 1: error: frequency still drifts\n"
        if corner == "ff_hot_low" and bench == "leak":
            return None
        if bench == "amp":
            return f"amp {corner}: direction_ratio=0.31, growth_fwd_c0=2.5\n"
        return f"{bench} {corner}: {crossings.FIGURES[bench][0]}=1.5\n"
    write_logs(tmp_path, text_of)
    table = crossings.report(tmp_path).splitlines()
    assert len(table) == 2 + len(crossings.CORNERS) * len(crossings.FIGURES)
    assert "| ss_hot | tune | failed: the post of bench tune exited with 1" in "\n".join(table)
    assert any(line.startswith("| ff_hot_low | leak | no run") for line in table)
    assert "| ss_cold | amp | direction_ratio 0.31, growth_fwd_c0 2.5, growth_ratio none" in "\n".join(table)


def test_a_log_of_another_bench_is_refused(tmp_path):
    log = tmp_path / "ss_cold_amp.log"
    log.write_text("tune ss_cold: f0_ghz=12.1\n")
    assert crossings.cell(log, "amp").startswith("no run")
