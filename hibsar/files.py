"""Generated documents and pictures, written beside their targets and renamed onto them once complete."""

import contextlib
import os
from pathlib import Path


@contextlib.contextmanager
def replacing(*targets):
    """A temporary path beside each target, in the same format.

    The temporary files replace their targets when the block ends without an error, and are removed when it raises,
    so a failed run leaves every old target as it was.
    """
    targets = [Path(target) for target in targets]
    parts = [target.with_name(f"{target.stem}.part{target.suffix}") for target in targets]
    try:
        yield parts
        unwritten = [part for part in parts if not part.is_file()]
        if unwritten:
            raise FileNotFoundError(f"{unwritten[0]} was not written")
    except BaseException:
        for part in parts:
            part.unlink(missing_ok=True)
        raise
    for part, target in zip(parts, targets):
        os.replace(part, target)
