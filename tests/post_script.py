# ---------------------------------------------------------------------------
# post_script.py      runs a bench's post script on a test folder
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(name, folder, **environment):
    """Exit code, printed figures and stderr of benches/NAME_post.py on folder."""
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings["SIGNOFF_DIR"] = str(folder)
    settings.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in environment.items()})
    done = subprocess.run([sys.executable, f"benches/{name}_post.py"], cwd=ROOT, env=settings,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return done.returncode, figures, done.stderr
