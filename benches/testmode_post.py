#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# testmode_post.py   Test-mode gain from the testmode run log
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

# signoff may start the script from any folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hogback.testproc import ProcedureError, measure_gains, parse_log


def fail(message):
    print(f"testmode_post: {message}", file=sys.stderr)
    return 1


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"

    try:
        readings, normal_gain_db = parse_log(log.read_text(errors="replace"))
        report = measure_gains(readings)
    except OSError as error:
        return fail(f"cannot read {log}: {error.strerror}")
    except ProcedureError as error:
        return fail(f"{log}: {error}")

    print(f"test_gain_db = {report.gain_db:.6g}")
    for stage, gain in enumerate(report.stage_gains, 1):
        print(f"stage{stage}_gain = {gain:.6g}")
    print(f"gain_error_db = {abs(report.gain_db - normal_gain_db):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
