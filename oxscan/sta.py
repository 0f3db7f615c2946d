"""OpenSTA runs"""

import subprocess
from pathlib import Path

TIMEOUT_S = 300


class StaError(RuntimeError):
    """An OpenSTA run that is missing, stopped or out of time, named in the message."""


def run(script, text, timeout=TIMEOUT_S):
    """Write one OpenSTA script and run it; returns its standard output, with the whole log kept beside it."""
    script = Path(script)
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(text)
    log = script.with_suffix(".log")
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise StaError("OpenSTA (sta) is not installed") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not finish {script} in {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise StaError(f"OpenSTA stopped on {script} with exit code {done.returncode}; see {log}")
    return done.stdout
