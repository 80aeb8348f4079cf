# ==============================================================================
# starter.py : KLayout runs, each with a temporary folder of its own
# ==============================================================================
# The kit's PCell loader writes <module>_pre.py into the temporary folder and
# deletes it after the import. Two KLayout processes sharing that folder delete
# each other's copies, so every run started here gets its own TMPDIR under the
# build folder, removed when the run ends.

import contextlib
import os
import pathlib
import shutil
import subprocess
import tempfile

from rakcell import kit

TEMP_FOLDER = "tmp"     # under the build folder


@contextlib.contextmanager
def private_temp(build):
    """A fresh folder under BUILD/tmp, removed on leaving."""
    parent = pathlib.Path(build) / TEMP_FOLDER
    parent.mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="klayout-", dir=parent)
    try:
        yield folder
    finally:
        shutil.rmtree(folder, ignore_errors=True)


@contextlib.contextmanager
def in_process(build):
    """TMPDIR of this process moved to a private folder, for klayout.db work."""
    saved = os.environ.get("TMPDIR"), tempfile.tempdir
    with private_temp(build) as folder:
        os.environ["TMPDIR"] = folder
        tempfile.tempdir = folder
        try:
            yield folder
        finally:
            if saved[0] is None:
                os.environ.pop("TMPDIR", None)
            else:
                os.environ["TMPDIR"] = saved[0]
            tempfile.tempdir = saved[1]


def klayout_command(script, variables):
    """klayout -zz -r SCRIPT with one -rd for each of VARIABLES."""
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    return command


def run_klayout(script, variables, build):
    """Run SCRIPT in KLayout with the kit's PCells; returns its CompletedProcess."""
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout is not on PATH")
    with private_temp(build) as folder:
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=folder)
        return subprocess.run(klayout_command(script, variables), env=env,
                              capture_output=True, text=True)
