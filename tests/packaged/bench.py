import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "packaged-test"
CASES = ROOT / "tests" / "cases" / "packaged"
MODEL_FILES = ("sairo_model_corner.sv", "sairo_model_dco.sv", "sairo_model_div.sv", "sairo_model_fcount.sv",
               "sairo_model_bbpd.sv", "sairo_pll.sv")
RTL_FILES = ("sairo_core.sv", "sairo_regs.sv", "sairo_seq.sv", "sairo_dlf.sv", "sairo_pico.sv", "sairo_dsm.sv")
DEFINES = {"tt": [], "ss": ["-DSAIRO_CORNER_SS"], "ff": ["-DSAIRO_CORNER_FF"]}

# Simulations end by count; this only stops a hung one.
RUN_LIMIT_S = 120


class BenchError(RuntimeError):
    pass


def prepare(name, patch=None):
    """A copy of model/sv in the build folder, with a planted bug applied when given."""
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "model" / "sv", folder / "model" / "sv",
                    ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    if patch is not None:
        result = subprocess.run(["patch", "--quiet", "--forward", "-p1", "-d", str(folder), "-i", str(patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{patch} did not apply: {result.stdout}{result.stderr}")
    return folder


def execute(command, log, cwd):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=cwd, timeout=RUN_LIMIT_S)
        except FileNotFoundError as error:
            raise BenchError(f"{command[0]} is not installed ({error})") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(command[:2])} ran past {RUN_LIMIT_S} s (log {log})") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with status {result.returncode} (log {log}):\n"
                         + pathlib.Path(log).read_text()[-2000:])


def simulate(folder, top, bench, corner, arguments=()):
    """Compiles the model copy in folder with the RTL and bench in Icarus and runs top.
    Returns the run's log."""
    sources = [str(folder / "model" / "sv" / name) for name in MODEL_FILES]
    sources += [str(ROOT / "rtl" / name) for name in RTL_FILES] + [str(bench)]
    image = folder / f"{top}.vvp"
    execute(["iverilog", "-g2012", *DEFINES[corner], "-I", str(folder / "model" / "sv"), "-o", str(image),
             "-s", top, *sources], folder / f"{top}_compile.log", folder)
    if not image.exists():
        raise BenchError(f"iverilog made no {image}")
    log = folder / f"{top}_run.log"
    execute(["vvp", "-n", str(image), *arguments], log, folder)
    return log.read_text()
