import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from summary import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_missing_source_fails_before_building(tmp_path):
    for name in logic.SOURCES[:-1]:
        if (ROOT / name).is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, tmp_path / name)
    with pytest.raises(BenchError, match="missing"):
        logic.run(tmp_path / "run", tmp_path)
    assert not (tmp_path / "run" / "obj_dir").exists()


def test_missing_parameter_file_fails_before_building(tmp_path):
    names = logic.SOURCES + [parameters for parameters, _ in logic.RUNS[:-1]]
    for name in names:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    with pytest.raises(BenchError, match=logic.RUNS[-1][0]):
        logic.run(tmp_path / "run", tmp_path)
    assert not (tmp_path / "run" / "obj_dir").exists()
