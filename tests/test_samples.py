import pytest

from velin import samples


def write_run(folder, name, text, log="post.log"):
    run = folder / name
    run.mkdir(parents=True)
    (run / log).write_text(text)


@pytest.fixture
def bench(tmp_path):
    folder = tmp_path / "tc"
    write_run(folder, "tt", "tc_ppm = 35\ntc_045_ppm = 34\n")
    write_run(folder, "tt_sample_1", "tc_ppm = 20\ntc_045_ppm = 30\n")
    write_run(folder, "tt_sample_2", "note: something\ntc_ppm = 90\ntc_045_ppm = 10\n")
    write_run(folder, "tt_sample_3", "tc_ppm = 40\n")
    write_run(folder, "tt_sample_4", "tc: tc_ppm at 85 C: VREF 0.95 V is outside 0.6 to 0.9 V\n")
    write_run(folder, "fast_hot_sample_1", "tc_ppm = 50\n", log="command.log")
    return folder


def test_summary_gives_median_and_extremes(bench):
    rows = {(row["corner"], row["figure"]): row for row in samples.summary(samples.collect(bench),
                                                                            ["tc_ppm", "tc_045_ppm"])}
    tt = rows[("tt", "tc_ppm")]
    assert (tt["nominal"], tt["count"], tt["median"], tt["least"], tt["greatest"]) == (35, 3, 40, 20, 90)
    assert tt["failed"] == [4]
    other = rows[("tt", "tc_045_ppm")]
    assert (other["count"], other["median"], other["least"], other["greatest"]) == (2, 20, 10, 30)
    assert other["failed"] == [3, 4]
    hot = rows[("fast_hot", "tc_ppm")]
    assert hot["nominal"] is None and hot["median"] == 50


def test_failed_sample_keeps_its_reason(bench):
    assert "outside 0.6 to 0.9 V" in samples.collect(bench)["tt"]["failed"][4]


def test_main_prints_table_and_failures(bench, tmp_path, capsys):
    out = tmp_path / "table.md"
    assert samples.main(["samples", str(bench), "--figures", "tc_ppm", "--out", str(out)]) == 0
    text = capsys.readouterr().out
    assert "| tt | tc_ppm | 35 | 3 | 40 | 20 | 90 | 4 |" in text
    assert "tt sample 4: tc: tc_ppm at 85 C" in text
    assert out.read_text() == text


def test_garbled_figure_fails(tmp_path, capsys):
    write_run(tmp_path / "tc", "tt_sample_1", "tc_ppm = 4O\n")
    assert samples.main(["samples", str(tmp_path / "tc"), "--figures", "tc_ppm"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    assert samples.main(["samples", str(tmp_path / "absent"), "--figures", "tc_ppm"]) == 1
    (tmp_path / "empty").mkdir()
    assert samples.main(["samples", str(tmp_path / "empty"), "--figures", "tc_ppm"]) == 1
    (tmp_path / "nolog" / "tt").mkdir(parents=True)
    assert samples.main(["samples", str(tmp_path / "nolog"), "--figures", "tc_ppm"]) == 1


def test_count_above_a_limit(bench, capsys):
    assert samples.main(["samples", str(bench), "--figures", "tc_ppm", "--above", "35"]) == 0
    text = capsys.readouterr().out
    assert "| Over 35 |" in text
    assert "| tt | tc_ppm | 35 | 3 | 40 | 20 | 90 | 2 | 4 |" in text
