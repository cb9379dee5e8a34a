"""The model's own ngspice decks: written into the run folder, each on the corner's header and netlist."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.include\s", re.IGNORECASE)
SUPPLY = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|doAnalyses", re.IGNORECASE)


class DeckError(Exception):
    """A deck could not be written or ngspice did not finish it."""


class Corner:
    """The corner that signoff set up for this run: its header, its cells and the folder to work in."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environ.get(name)]
        if missing:
            raise DeckError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ.get("SIGNOFF_TEMP") or 27)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise DeckError(f"{path}: no such file")
        supplies = SUPPLY.findall(self.header.read_text())
        if not supplies or abs(float(supplies[-1]) - self.vdd) > 1e-9:
            raise DeckError(f"{self.header}: its vdd ({supplies[-1] if supplies else 'none'}) is not SIGNOFF_VDD ({self.vdd})")
        self.folder.mkdir(parents=True, exist_ok=True)


def project_text(relative):
    """A project file with its .include lines and its own supply taken out, since the corner's header and
    netlist already hold the cells and the supply."""
    lines = (ROOT / relative).read_text().splitlines(keepends=True)
    return "".join(line for line in lines if not INCLUDE.match(line) and not SUPPLY.match(line))


def macro():
    """reith_top with the sampler's well junctions that it includes, the bench fixture (source impedances,
    reference, SAR load), the controller's Icarus view and en, as the benches use them. signoff fills in
    $ROOT for its own decks, and the model for its own."""
    controller = project_text("benches/ctrl_cosim.spice").replace("$ROOT", str(ROOT))
    return "\n".join((project_text("ip/reith_sampler_wells.spice"), project_text("ip/reith_top.spice"),
                      project_text("benches/fixture.spice"), controller,
                      project_text("benches/enable.spice")))


def write(corner, name, title, body):
    """Writes NAME.sp into the run folder: title, corner header, cells, then the body."""
    text = f"* {title}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n"
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path


def run(path):
    """Runs one deck in its folder; fails on ngspice's exit status or on an error line in its log."""
    log = path.with_suffix(".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise DeckError(f"{path.name}: ngspice exited with {result.returncode}; {errors[0] if errors else 'see ' + log.name}")
    return log
