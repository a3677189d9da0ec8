# ---------------------------------------------------------------------------
# test_worst_sample.py -- worst-sample pick and same-chip check
# ---------------------------------------------------------------------------

import pytest

from records import worst_sample


def _log(folder, seed, error, ratio, offset):
    path = folder / f"tt_sample_{seed}" / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(f"sample seed {seed}: ratio {ratio:.2f}, offset_mv {offset:.3f}\n"
                    f"trim_code = 16\nerror_pct = {error:.3f}\n")
    return path


def test_worst_sample_is_the_largest_magnitude_in_either_order(tmp_path):
    _log(tmp_path, 1, 1.2, 16000, 0.5)
    _log(tmp_path, 2, -1.9, 16100, -0.2)
    _log(tmp_path, 3, 1.8, 16200, 0.1)
    assert worst_sample.worst(worst_sample.model_samples(tmp_path)) == 2
    samples = {1: (-1.9, None), 2: (1.2, None)}
    assert worst_sample.worst(samples) == 1


def test_same_chip_is_recognised(tmp_path):
    model = tmp_path / "model"
    rerun = tmp_path / "rerun"
    _log(model, 1, 0.3, 16000.5, 0.25)
    _log(model, 2, -1.6, 16400.25, -1.5)
    _log(rerun, 2, -1.1, 16400.25, -1.5)
    assert worst_sample.main(["--model", str(model), "--rerun", str(rerun)]) == 0
    (rerun / "tt_sample_2" / "command.log").unlink()
    (rerun / "tt_sample_2").rmdir()
    _log(rerun, 2, -1.1, 16400.26, -1.5)
    assert worst_sample.main(["--model", str(model), "--rerun", str(rerun)]) == 1


def test_missing_or_garbled_logs_fail(tmp_path):
    assert worst_sample.main(["--model", str(tmp_path)]) == 1
    path = _log(tmp_path, 1, 0.3, 16000, 0.2)
    path.write_text("error_pct = 0.3\n")
    with pytest.raises(worst_sample.RecordError):
        worst_sample.model_samples(tmp_path)
