import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reset  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def copy_sources(destination):
    for name in reset.SOURCES:
        (destination / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, destination / name)


def test_control_is_known_after_reset(tmp_path):
    copy_sources(tmp_path)
    assert reset.run(tmp_path / "run", tmp_path)["unknown_outputs"] == 0


def test_register_without_reset_is_found(tmp_path):
    copy_sources(tmp_path)
    control = tmp_path / "rtl/outstep_control.sv"
    text = control.read_text()
    assert text.count("      done      <= 1'b0;\n") == 1
    control.write_text(text.replace("      done      <= 1'b0;\n", ""))
    assert reset.run(tmp_path / "run", tmp_path)["unknown_outputs"] == 1
