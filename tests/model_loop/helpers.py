import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model"
sys.path.insert(0, str(MODEL))

STUB_BLOCKS = CASES / "model_stub_blocks_ss.json"
STUB_NOISE = CASES / "model_stub_noise.json"
