# ==============================================================================
# decks.py  writing, running and checking the project's own decks
# ==============================================================================

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from keaflash.corners import spiceinit

ROOT = Path(__file__).resolve().parent.parent
VVP  = ROOT / "build" / "encoder" / "kf_encoder.vvp"
LINK = "encoder.vvp"

INCLUDE = re.compile(r"\s*\.include\s+(\S+)", re.IGNORECASE)


class DeckError(RuntimeError):
    """A deck that failed to run or gave no usable result."""


# ------------------------------------------------------------------------------
# Inlined decks
# ------------------------------------------------------------------------------

def expand(path):
    """The deck's lines with every project .include inlined and $ROOT replaced, as the sign-off does."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            lines += expand(ROOT / match.group(1).strip("'\""))
        else:
            lines.append(line)
    return lines


def with_encoder(lines, folder):
    """Lines that reach the compiled encoder through a lowercase link in the run folder.

    ngspice lowercases the netlist, sim_args included, so a path with
    capitals or from elsewhere does not survive.
    """
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP} missing, run make encoder-cosim")
    link = Path(folder) / LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    return [line.replace(str(VVP), LINK) for line in lines]


def parameter_lines(name, values, digits=7, netlist=False):
    """One .csparam line a value, name1 to nameN, for decks that loop over the slices.

    With netlist, each value is also a .param for the deck's elements.
    """
    lines = []
    for index, value in enumerate(values, start=1):
        if netlist:
            lines += [f".param {name}{index} = {value:.{digits}g}", f".csparam {name}{index} = {{{name}{index}}}"]
        else:
            lines.append(f".csparam {name}{index} = {value:.{digits}g}")
    return lines


# ------------------------------------------------------------------------------
# Staircase stimulus
# ------------------------------------------------------------------------------
# The converter decks clock at 2.5 ns from 0.5 ns. VIN moves 1.0 ns after each
# clock source edge, after the latches have taken their decision and before
# their inputs are released.

PERIOD = 2.5e-9
FIRST  = 0.5e-9
MOVE   = 1.0e-9
EDGE   = 20e-12


def staircase(levels, lead_in, move=MOVE, edge=EDGE):
    """PWL points: the first level through reset and lead_in conversions, then one level a period."""
    held = np.concatenate([np.full(lead_in, levels[0]), levels])
    points = [(0.0, held[0])]
    for n in range(1, held.size):
        moved = FIRST + (n - 1) * PERIOD + move
        points += [(moved, held[n - 1]), (moved + edge, held[n])]
    end = FIRST + (held.size + 2) * PERIOD
    points.append((end, held[-1]))
    return points, end


def source_lines(points, end, title, name="vstair", node="STIM"):
    text = [f"+ {time * 1e9:.4f}n {value:.7f}" for time, value in points]
    return ([f"* {title}", f"{name} {node} 0 pwl(", *text, "+ )",
             f".csparam tstop = {end + 0.5e-9:.4e}"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A command bench writes its decks into its run folder, ahead of the corner's
# header and cells, and runs them there with one ngspice thread each.

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    cpu: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DeckError(f"not in a sign-off run: {', '.join(missing)} unset")
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
        if os.environ.get("SIGNOFF_TEMP"):
            corner += f", {float(os.environ['SIGNOFF_TEMP']):g} C"
        return cls(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), corner)

    def below(self, name):
        """The same corner in a folder of its own, for a run beside the others."""
        return Setting(self.folder / name, self.header, self.netlist, self.corner, self.cpu)

    def cpu_seconds(self):
        return sum(self.cpu.values())


@dataclass
class Run:
    name: str
    log: Path
    process: subprocess.Popen
    setting: Setting


def prepare(setting):
    setting.folder.mkdir(parents=True, exist_ok=True)
    (setting.folder / ".spiceinit").write_text(
        spiceinit() + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def write_deck(setting, name, lines):
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([f"keaflash block run: {name}",
                               f".include {setting.header}",
                               f".include {setting.netlist}",
                               *lines, ".end"]) + "\n")
    return deck


def start(setting, name, lines):
    """Starts one deck of the given body lines after the corner's header and cells."""
    if not (setting.folder / ".spiceinit").is_file():
        prepare(setting)
    deck = write_deck(setting, name, lines)
    log = setting.folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setting.folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
    return Run(name, log, process, setting)


def log_errors(text):
    # A d_cosim model that cannot load its image only warns, and its outputs
    # then sit at their low level.
    return [line for line in text.splitlines()
            if line.lower().startswith("error") or "Unable to open" in line
            or "mismatched XSPICE/co-simulator" in line]


def finish(run):
    """Waits for a started deck, books its CPU time and returns its log, failing on any ngspice error."""
    _, status, usage = os.wait4(run.process.pid, 0)
    run.process.returncode = os.waitstatus_to_exitcode(status)
    run.setting.cpu[run.name] = usage.ru_utime + usage.ru_stime
    text = run.log.read_text(errors="replace")
    errors = log_errors(text)
    if run.process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {run.process.returncode}"
        raise DeckError(f"{run.name}: ngspice failed, {detail} (see {run.log})")
    return text


def stop(run):
    """Ends a started deck that is still running, after a failure elsewhere."""
    if run.process.returncode is None and run.process.poll() is None:
        run.process.kill()
        run.process.wait()


def simulate(setting, name, lines):
    return finish(start(setting, name, lines))


def side_by_side(setting, decks):
    """Runs the given (name, lines) decks at once and returns their logs in order."""
    started = []
    try:
        for name, lines in decks:
            started.append(start(setting, name, lines))
        return [finish(run) for run in started]
    except BaseException:
        for run in started:
            stop(run)
        raise


def echoed(text, tag, fields, deck):
    """Lines 'tag k value ...' of a log as {k: [values]}, failing on one that does not read."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 2:
            raise DeckError(f"{deck}: unreadable line {line.strip()!r}")
        try:
            found[int(parts[1])] = [float(value) for value in parts[2:]]
        except ValueError:
            raise DeckError(f"{deck}: unreadable line {line.strip()!r}") from None
    return found
