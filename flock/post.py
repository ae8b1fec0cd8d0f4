import os
import sys
from pathlib import Path

from flock.measure import MeasurementError


def run_folder():
    """The folder of the run being scored: SIGNOFF_DIR under the sign-off tool, else the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def guarded(name, main, errors=()):
    """Run a post-processing main; a missing, short or garbled input fails the run with its reason."""
    try:
        main()
    except (MeasurementError, OSError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
