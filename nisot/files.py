import os
import tempfile
from pathlib import Path

from .errors import NisotError


def write_text(target, text):
    """Writes next to the target and renames, so a failure leaves the old file or none."""
    target = Path(target)
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        handle, scratch = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
        try:
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.replace(scratch, target)
        except BaseException:
            Path(scratch).unlink(missing_ok=True)
            raise
    except OSError as error:
        raise NisotError(f"cannot write {target} ({error})") from None
    return target
