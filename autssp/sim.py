"""ngspice runs for the autssp command benches.

A run that did not finish cleanly raises SimError: a non-zero exit, an error, an abort or
a singular matrix in the log, or a missing end marker."""
import os
import re
import subprocess
import tempfile
import threading
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_L.sp"
END_MARK = "autssp_run_complete"

# Lines of an ngspice log that void a run. A singular matrix voids it even where gmin
# stepping carries on past it and the run ends normally.
_FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|aborted|timestep too small|singular matrix|"
    r"no simulations run|simulation interrupted|could not find|"
    r"unknown (subckt|model|parameter)",
    re.IGNORECASE,
)
# Lines that mention one of those words but are harmless.
_BENIGN = re.compile(r"unrecognized parameter|model issue|reltol|warning: .*ignored",
                     re.IGNORECASE)


class SimError(RuntimeError):
    """A simulation or a reading of its output that cannot be trusted."""


class Corner:
    """The corner and the files that signoff hands a command bench, from the environment."""

    _NAMES = ("CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "WIRELOAD",
              "SIGVT", "MMSEEDS", "HEADER", "NETLIST", "DIR")

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [n for n in self._NAMES if not env.get("SIGNOFF_" + n)]
        if missing:
            raise SimError("not run by signoff: missing " +
                           ", ".join("SIGNOFF_" + n for n in missing))
        self.name = env["SIGNOFF_CORNER"]
        self.process = env["SIGNOFF_PROCESS"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.rscale = float(env["SIGNOFF_RSCALE"])
        self.cscale = float(env["SIGNOFF_CSCALE"])
        self.wireload = float(env["SIGNOFF_WIRELOAD"])
        self.sigvt = float(env["SIGNOFF_SIGVT"])
        self.mmseeds = int(env["SIGNOFF_MMSEEDS"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.pdk_root = Path(env.get("PDK_ROOT", "/opt/pdk"))
        for f in (self.header, self.netlist):
            if not f.is_file():
                raise SimError(f"signoff's file {f} is missing")
        # signoff watches that a command reads both of its files.
        self.header_text = self.header.read_text()
        self.netlist_text = self.netlist.read_text()

    def describe(self):
        """One line for the bench's log, read back by `make crossings`."""
        return (f"corner {self.name}: process {self.process}, vdd {self.vdd:g} V, "
                f"temp {self.temp:g} C, rscale {self.rscale:g}, cscale {self.cscale:g}, "
                f"wireload {self.wireload:g}")


def write_spiceinit(folder, pdk_root):
    """One thread a run, and the kit's compiled BSIM-CMG."""
    osdi = Path(pdk_root) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimError(f"the kit's compiled model {osdi} is missing")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {osdi}\n")


def kit_cells(names, pdk_root, out):
    """Copy the named kit standard cells (L flavour) into `out`, in the form ngspice takes:
    instance names start with N (OSDI devices) and the W and layout fields go."""
    src = Path(pdk_root) / KIT_CELLS
    if not src.is_file():
        raise SimError(f"the kit's cell netlist {src} is missing")
    want = set(names)
    keep, found, cur = [], set(), None
    for line in src.read_text().splitlines():
        if line.startswith("* Design:"):
            cur = line.split()[-1]
            if cur in want:
                found.add(cur)
        if cur in want:
            if line[:1] and line[0] in "Mm":
                line = "N" + re.sub(r"\s+[Ww]=\S+", "", line.split("$")[0]).rstrip()
            keep.append(line)
    if found != want:
        raise SimError(f"kit cells not found: {sorted(want - found)}")
    Path(out).write_text("\n".join(keep) + "\n")
    return Path(out)


def deck_head(c, title, includes=()):
    """First lines of a deck: title, the corner's header, the cells, then parents."""
    lines = [f"* {title}", f".include {c.header}", f".include {c.netlist}"]
    lines += [f".include {Path(i).resolve()}" for i in includes]
    return "\n".join(lines) + "\n"


RUN_CPU = Counter()      # CPU-minutes of the ngspice runs so far, by run folder's name
_CPU_LOCK = threading.Lock()


def run(folder, name, deck):
    """Write `deck` as NAME.sp in `folder`, run ngspice there and return the log's text.

    The deck's .control block must `echo autssp_run_complete` as its last act."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    # wait4 gives this run's own CPU time, which a pool's shared RUSAGE_CHILDREN can't
    with tempfile.TemporaryFile() as out:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        printed = out.read().decode(errors="replace")
    with _CPU_LOCK:
        RUN_CPU[folder.name] += (usage.ru_utime + usage.ru_stime) / 60
    text = log.read_text(errors="replace") if log.exists() else ""
    text += printed
    check_log(text, f"{folder / name}.log", proc.returncode)
    return text


def check_log(text, where="log", returncode=0):
    bad = [ln for ln in text.splitlines() if _FATAL.search(ln) and not _BENIGN.search(ln)]
    if returncode != 0:
        raise SimError(f"{where}: ngspice exited {returncode}: " + " | ".join(bad[:5]))
    if bad:
        raise SimError(f"{where}: " + " | ".join(bad[:5]))
    if END_MARK not in text:
        raise SimError(f"{where}: the run did not reach its end")


_MEAS = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")


def measures(text):
    """Values printed as `name = number` (meas and print lines) in an ngspice log.
    A measure that ngspice reports as failed is absent, never zero."""
    out = {}
    for ln in text.splitlines():
        m = _MEAS.match(ln)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    failed = {m.group(1).lower() for m in
              re.finditer(r"meas\w*\s+\w+\s+(\w+)\s+failed", text, re.IGNORECASE)}
    for k in failed:
        out.pop(k, None)
    return out


def need(values, *names):
    """The named measures, or SimError naming those that are missing."""
    missing = [n for n in names if n not in values]
    if missing:
        raise SimError(f"measures missing: {missing}")
    return [values[n] for n in names]


def wrdata(path, ncols):
    """Read an ngspice `wrdata` file of `ncols` vectors: returns (time, [y1, y2, ...])."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SimError(f"{path}: {e}") from e
    if a.shape[0] < 2 or a.shape[1] != 2 * ncols:
        raise SimError(f"{path}: expected {2 * ncols} columns, got shape {a.shape}")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(ncols)]


def emit(name, value):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
