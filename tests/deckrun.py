# ============================================================================
# deckrun.py : one test deck through tools/ngrun at typ
# ============================================================================
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(text, name="test"):
    """(exit status, log) of the deck `text`, run in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.sp"
        path.write_text(text)
        done = subprocess.run([str(ROOT / "tools" / "ngrun"), "typ", str(path), str(Path(folder) / "run")],
                              capture_output=True, text=True)
        log_path = Path(folder) / "run" / "run.log"
        log = log_path.read_text() if log_path.exists() else ""
    return done.returncode, log
