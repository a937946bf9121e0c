import os
import tempfile
import tomllib
from pathlib import Path

import numpy

from .errors import NisotError


def _replace(target, mode, write):
    target = Path(target)
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        handle, scratch = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
        try:
            with os.fdopen(handle, mode) as stream:
                write(stream)
            os.replace(scratch, target)
        except BaseException:
            Path(scratch).unlink(missing_ok=True)
            raise
    except OSError as error:
        raise NisotError(f"cannot write {target} ({error})") from None
    return target


def write_text(target, text):
    """Writes next to the target and renames, so a failure leaves the old file or none."""
    return _replace(target, "w", lambda stream: stream.write(text))


def write_bytes(target, data):
    """Bytes such as a PNG file, written and renamed in place like write_text."""
    return _replace(target, "wb", lambda stream: stream.write(data))


def write_arrays(target, arrays):
    """An uncompressed numpy archive, written and renamed in place like write_text."""
    return _replace(target, "wb", lambda stream: numpy.savez(stream, **arrays))


def read_text(path, what):
    """The text of a file the caller needs, or an error that names it as what."""
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"{what} {path} not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NisotError(f"{what} {path} is not readable ({error})") from None


def read_toml(path, what):
    """The tables of a TOML file the caller needs, or an error that names it as what."""
    text = read_text(path, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise NisotError(f"{what} {path} is not readable as TOML ({error})") from None


def environment(name, bench):
    """A variable that signoff sets for a bench command, or an error that says where it runs."""
    value = os.environ.get(name)
    if not value:
        raise NisotError(f"{name} is not set; the {bench} bench runs under signoff run or signoff sim")
    return value
