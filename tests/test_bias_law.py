import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("bias_law", ROOT / "benches" / "post" / "bias_law.py")
bias_law = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bias_law)
sys.path.insert(0, str(ROOT))
from model import hibquad  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "bias.sp"
    path.write_text(text)
    return path


def test_the_benches_law():
    law = bias_law.read(ROOT / "benches" / "bias.sp")
    # I_B = (2 + code) 192 uA / 17
    assert law == {"ib0": pytest.approx(2 * 192e-6 / 17, rel=1e-4), "ib15": pytest.approx(192e-6)}
    assert bias_law.current(law, 0) == pytest.approx(2 * 192e-6 / 17, rel=1e-4)
    assert bias_law.current(law, 7) == pytest.approx(9 * 192e-6 / 17, rel=1e-4)
    assert hibquad.bias_current(15) == pytest.approx(192e-6)


def test_another_law_moves_every_code(tmp_path):
    path = write(tmp_path, "* law\n.PARAM ib15=0.24m  ib0=20u\n")
    law = bias_law.read(path)
    assert bias_law.current(law, 0) == pytest.approx(20e-6)
    assert bias_law.current(law, 15) == pytest.approx(240e-6)
    assert bias_law.current(law, 5) == pytest.approx(20e-6 + 5 * 220e-6 / 15)
    assert hibquad.bias_current(0, path) == pytest.approx(20e-6)


def test_amounts():
    law = {"ib0": 12e-6, "ib15": 192e-6}
    assert bias_law.amount("1.4*ib0", law) == pytest.approx(16.8e-6)
    assert bias_law.amount("0.25*ib15", law) == pytest.approx(48e-6)
    assert bias_law.amount("-1.4*IB0", law) == pytest.approx(-16.8e-6)
    assert bias_law.amount("16.8e-6") == pytest.approx(16.8e-6)
    assert bias_law.amount("96u") == pytest.approx(96e-6)


@pytest.mark.parametrize("text", ["1.4*ib0", "2*ib7", "12x", "", "nan"])
def test_bad_amounts_fail(text):
    law = {"ib0": 12e-6, "ib15": 192e-6} if text != "1.4*ib0" else None
    with pytest.raises(bias_law.BiasError):
        bias_law.amount(text, law)


@pytest.mark.parametrize("text", [".param ib0=12u\n", ".param ib0=12q ib15=192u\n",
                                  ".param ib0=192u ib15=12u\n", "ib0=12u ib15=192u\n"])
def test_bad_files_fail(tmp_path, text):
    with pytest.raises(bias_law.BiasError):
        bias_law.read(write(tmp_path, text))


def test_missing_file_and_code_fail(tmp_path):
    with pytest.raises(bias_law.BiasError):
        bias_law.read(tmp_path / "none.sp")
    with pytest.raises(bias_law.BiasError):
        bias_law.current({"ib0": 12e-6, "ib15": 192e-6}, 16)
