import pytest

from brudiv import trimspread


def sample_folder(root, number, seed=None, steps=(0.6981, 0.6994), extra=""):
    folder = root / f"slow_sample_{number}"
    folder.mkdir()
    (folder / "run.sp").write_text(f"title\n.option seed={number if seed is None else seed}\n.temp -40\n")
    lines = [f"{name} = {value}" for name, value in zip(trimspread.STEPS, steps)]
    (folder / "post.log").write_text("code  frequency (GHz)\n" + "\n".join(lines) + "\n" + extra)
    return folder


def test_sample_figures(tmp_path):
    sample = trimspread.read_sample(sample_folder(tmp_path, 3))

    assert (sample.number, sample.seed, sample.steps) == (3, 3, (0.6981, 0.6994))


@pytest.mark.parametrize("steps, extra, message", [
    ((0.6981,), "", "0 lines of step_1_to_2_pct"),
    ((0.6981, 0.6994), "step_0_to_1_pct = 0.6990\n", "2 lines of step_0_to_1_pct"),
    ((0.6981, "0.69x"), "", "is not a number"),
    ((0.6981, "nan"), "", "is not finite"),
])
def test_unread_sample_fails(tmp_path, steps, extra, message):
    with pytest.raises(trimspread.SpreadError, match=message):
        trimspread.read_sample(sample_folder(tmp_path, 1, steps=steps, extra=extra))


def test_missing_log_fails(tmp_path):
    (sample_folder(tmp_path, 1) / "post.log").unlink()

    with pytest.raises(trimspread.SpreadError, match="post.log"):
        trimspread.read_sample(tmp_path / "slow_sample_1")


def test_every_sample_must_be_there(tmp_path):
    for number in (1, 2, 4):
        sample_folder(tmp_path, number)

    with pytest.raises(trimspread.SpreadError, match="not 1 to 4"):
        trimspread.read_samples(tmp_path, 4)


def test_samples_must_differ_in_seed(tmp_path):
    sample_folder(tmp_path, 1, seed=7)
    sample_folder(tmp_path, 2, seed=7)

    with pytest.raises(trimspread.SpreadError, match="share a seed"):
        trimspread.read_samples(tmp_path, 2)


def test_statistics():
    found = trimspread.statistics([0.697, 0.699, 0.701])

    assert found["mean"] == pytest.approx(0.699)
    assert found["sigma"] == pytest.approx(0.002)
    assert (found["min"], found["max"]) == (0.697, 0.701)


def test_equal_samples_show_no_mismatch():
    with pytest.raises(trimspread.SpreadError, match="mismatch did not act"):
        trimspread.statistics([0.698, 0.698, 0.698])


@pytest.mark.parametrize("stdout, message", [
    ("Not a sign-off. Schematic of brudiv_bias, brudiv_trim, brudiv_buf; runs in x\n", "brudiv_trim ran as schematics"),
    ("trim_spread slow mismatch: step_0_to_1_pct=0.69\n", "did not say"),
])
def test_drawn_blocks_must_be_extracted(stdout, message):
    with pytest.raises(trimspread.SpreadError, match=message):
        trimspread.drawn_blocks(stdout)


def test_record_counts_steps_over_the_limit(tmp_path):
    samples = [trimspread.Sample(1, 1, (0.6990, 0.6980)), trimspread.Sample(2, 2, (0.7004, 0.6985))]

    text = trimspread.record(samples, "abc1234", "2026-01-01", "make trim-spread")

    assert "commit abc1234" in text
    rows = text.split("Samples above 0.7 %", 1)[1].split("\n")
    assert [row.strip() for row in rows[1:3]] == ["- 1", "- 0"]
