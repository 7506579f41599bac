import os
import shutil
import subprocess
from pathlib import Path


class SimulationError(Exception):
    pass


def copy_spiceinit(folder):
    """The kit's .spiceinit beside a deck, which loads the PSP models that ngspice needs."""
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                Path(folder) / ".spiceinit")


def run(folder, deck, timeout, log):
    """Run a deck in batch mode on one thread, keep its output in `log` and return it."""
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = Path(folder) / log
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        partial = [text.decode(errors="replace") if isinstance(text, bytes) else text or ""
                   for text in (expired.stdout, expired.stderr)]
        log.write_text("".join(partial))
        raise SimulationError(f"ngspice timed out after {timeout} s") from None
    except OSError as error:
        raise SimulationError(f"cannot start ngspice ({error})") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode}")
    return result.stdout + result.stderr
