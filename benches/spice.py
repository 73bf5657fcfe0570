"""ngspice runs of the project's benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Corner settings for runs outside signoff; signoff writes its own header
CORNERS = {
    "typ": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.2, temp=25, coil_q=11),
    "slow": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.14, temp=125, coil_q=10),
    "fast": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.26, temp=-40, coil_q=12),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^(Error|.*\berror\b.*:|.*[Ff]atal)|could not find|doAnalyses: TRAN:|timestep too small", re.M)


class SimulationError(RuntimeError):
    pass


def dev_dir(corner):
    return ROOT / "build" / "dev" / corner


def header_path():
    """Corner header: signoff's when set, else the development copy."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    path = dev_dir(os.environ.get("SIGNOFF_CORNER", "typ")) / "header.spice"
    if not path.exists():
        raise SimulationError(f"no corner header: run 'make dev' or set SIGNOFF_HEADER ({path})")
    return path


def netlist_path():
    """Leaf cell netlists: signoff's when set, else the development copy."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = dev_dir(os.environ.get("SIGNOFF_CORNER", "typ")) / "cells.spice"
    if not path.exists():
        raise SimulationError(f"no cell netlist: run 'make dev' or set SIGNOFF_NETLIST ({path})")
    return path


def corner_value(name):
    """A corner setting from signoff's environment, else from the table above."""
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    env = os.environ.get("SIGNOFF_" + name.upper())
    if env not in (None, ""):
        return env
    return CORNERS[corner][name]


def header_text(label, settings, seed=None):
    """Corner header from the kit's corner libraries, as signoff writes it; a seed gives the
    mismatch sections with that seed, as for signoff's mismatch sample of that number."""
    mismatch = "" if seed is None else "_mismatch"
    lines = [
        f"* {label}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{settings['process']}{mismatch}",
        f".lib {MODELS}/cornerMOShv.lib mos_{settings['process']}{mismatch}",
        f".lib {MODELS}/cornerRES.lib res_{settings['res']}{mismatch}",
        f".lib {MODELS}/cornerCAP.lib cap_{settings['cap']}{mismatch}",
        f".lib {MODELS}/cornerHBT.lib hbt_{settings['hbt']}{mismatch}",
        f".lib {MODELS}/cornerDIO.lib dio_{settings['process']}",
        f".option seed={1 if seed is None else int(seed)}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f".param coil_q={settings['coil_q']}",
    ]
    return "\n".join(lines) + "\n"


def write_dev_header(corner):
    folder = dev_dir(corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(corner, CORNERS[corner]))
    # the drawn block as extracted, as signoff's models configuration runs it
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    extracted = ROOT / "build" / "extracted" / "bank_ring_merged.spice"
    if not extracted.exists():
        raise SimulationError(f"no extracted bank_ring: run 'make extracted' ({extracted})")
    cells = [extracted if cell.name == "bank_ring.spice" else cell for cell in cells]
    (folder / "cells.spice").write_text("".join(f'.include "{c}"\n' for c in cells))


def write_spiceinit(folder):
    lines = [f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}'" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(title, body, params=None, includes=()):
    """A whole deck: corner header, leaf cells, kit gates, coil, then the bench body."""
    lines = [f"* {title}", f'.include "{header_path()}"', f'.include "{netlist_path()}"',
             f'.include "{STDCELLS}"', f'.include "{ROOT}/models/coil.spice"']
    lines += [f'.include "{ROOT}/{name}"' for name in includes]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    lines.append(body.replace("{root}", str(ROOT)))
    if not lines[-1].rstrip().endswith(".end"):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def run(folder, name, text, timeout_steps=None):
    """Run one deck in its own folder; returns the figures it printed as 'name = number'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0 or ERROR.search(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise SimulationError(f"{deck} failed (exit {proc.returncode}):\n{tail}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time first, then one column per name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"unreadable waveform file {path}: {exc}") from exc
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def read_raw(path):
    """Real vectors of an ngspice binary raw file, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing raw file {path}")
    raw = path.read_bytes()
    head, mark, body = raw.partition(b"Binary:\n")
    if not mark:
        raise SimulationError(f"{path} is not a binary raw file")
    lines = head.decode("latin-1").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
    except (KeyError, ValueError, IndexError) as exc:
        raise SimulationError(f"{path} has an unreadable header: {exc}") from exc
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path} holds complex data")
    if len(body) < 8 * count * points or points < 2:
        raise SimulationError(f"{path} holds {len(body)} bytes, {8 * count * points} expected")
    data = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: data[:, k].copy() for k, name in enumerate(names)}


class Session:
    """One ngspice process in pipe mode, driven a command at a time so a bench can stop a run early."""

    MARK = "@@command-done@@"

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.deck = self.folder / f"{name}.cir"
        self.deck.write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log = []
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, line):
        """Send one command and return what it printed; an ngspice error raises SimulationError."""
        self.proc.stdin.write(f"{line}\necho {self.MARK}\n")
        self.proc.stdin.flush()
        lines = []
        while True:
            text = self.proc.stdout.readline()
            if not text:
                self._fail(f"ngspice ended during '{line}'", lines)
            if text.strip() == self.MARK:
                break
            lines.append(text)
        output = "".join(lines)
        self.log.append(output)
        if ERROR.search(output):
            self._fail(f"'{line}' failed", lines)
        return output

    def close(self):
        self.proc.stdin.write("quit\n")
        self.proc.stdin.flush()
        rest = self.proc.stdout.read()
        code = self.proc.wait()
        self.log.append(rest)
        self.log_path.write_text("".join(self.log))
        if code != 0:
            raise SimulationError(f"{self.deck} ended with exit {code}")

    def _fail(self, message, lines):
        self.log.append("".join(lines))
        self.proc.kill()
        self.proc.wait()
        self.log_path.write_text("".join(self.log))
        tail = "".join(lines[-15:])
        raise SimulationError(f"{self.deck}: {message}:\n{tail}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "dev-header":
        write_dev_header(sys.argv[2])
    else:
        sys.exit("usage: spice.py dev-header CORNER")
