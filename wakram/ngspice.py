"""One ngspice run of a project deck under a header of the kit's models, in its own folder."""
import os
import pathlib
import re
import subprocess

from wakram import MeasureError
from wakram.storage import check_log

ROOT = pathlib.Path(__file__).resolve().parent.parent


class RunError(Exception):
    """A simulation failed or its log is in doubt."""


def spiceinit(header):
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", header, re.MULTILINE)
    if not match:
        raise RunError("no cornerMOSlv.lib in the header, so the kit's OSDI folder is unknown")
    osdi = pathlib.Path(match.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def simulate(folder, deck, header, netlist):
    """Run the deck with the header and netlist in front of its body; the log must be clean."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = (ROOT / deck).read_text().partition("\n")
    (folder / "run.sp").write_text(f"{title}\n{header}.include {netlist}\n{body}")
    (folder / ".spiceinit").write_text(spiceinit(header))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RunError(f"{folder}: ngspice exited with {status}")
    try:
        check_log(folder / "run.log")
    except MeasureError as error:
        raise RunError(str(error)) from None
    return folder


def signoff_run():
    """(run folder, header text, netlist path) of a command bench's run under signoff."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise RunError(f"no run to make: {error.args[0]} is not set") from None
    except OSError as error:
        raise RunError(f"header: {error}") from None
    return folder, header, netlist
