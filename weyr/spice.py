import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, WeyrError
from .kits import kit_file

SIGNOFF = "signoff"


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale[suffix]
    return float(lowered)


def read_subckt(path, name):
    """Ports and MOS instances of one subcircuit in a flat SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise WeyrError(f"{path}: no netlist; run weyr netlist first")
    ports, devices, inside = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            if len(words) < 6:
                raise WeyrError(f"{path}:{number}: a device needs four nets and a model: {line}")
            params = {}
            for word in words[6:]:
                key, sign, value = word.partition("=")
                try:
                    params[key.lower()] = _value(value)
                except ValueError:
                    raise WeyrError(f"{path}:{number}: unreadable parameter {word!r}") from None
                if not sign:
                    raise WeyrError(f"{path}:{number}: unreadable parameter {word!r}")
            devices.append(Device(words[0], *words[1:6], params))
        elif inside:
            raise WeyrError(f"{path}:{number}: unexpected line in subcircuit {name}: {line}")
    if ports is None:
        raise WeyrError(f"{path}: no subcircuit named {name}")
    if inside:
        raise WeyrError(f"{path}: subcircuit {name} has no .ends")
    return ports, devices


def run_deck(deck, kit, timeout, own_setup=True):
    """Run one deck in its own folder with the kit's ngspice set-up; an error in the log fails it.

    Under signoff the environment already holds its set-up, and own_setup=False keeps it.
    """
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    if kit.spiceinit and own_setup:
        # the kit's .spiceinit loads the compiled models and finds the model files through PDK
        shutil.copy(kit_file(kit, kit.spiceinit), deck.parent / ".spiceinit")
        env["PDK"] = kit.pdk
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout, env=env)
    except FileNotFoundError:
        raise WeyrError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise WeyrError(f"{deck}: ngspice took longer than {timeout} s") from None
    log = deck.parent / "run.out"
    log.write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise WeyrError(f"{deck}: ngspice failed ({'; '.join(errors[:2]) or 'exit ' + str(result.returncode)}); "
                        f"see {log}")
    return result.stdout


def run_signoff(verb, arguments, timeout=None, allowed=(0,)):
    """signoff VERB with these arguments, run from the project's root: what it printed.

    allowed holds the exit codes that still return the output, such as signoff sim's 1 for a row that is missed.
    """
    return _signoff(verb, arguments, timeout, allowed)[1]


def signoff_sim(arguments, timeout=None):
    """signoff sim with these arguments, run from the project's root: the command line and what it printed."""
    return _signoff("sim", arguments, timeout)


def _signoff(verb, arguments, timeout, allowed=(0,)):
    command = [SIGNOFF, verb, *(str(argument) for argument in arguments)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise WeyrError(f"{SIGNOFF} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise WeyrError(f"{' '.join(command)} took longer than {timeout} s") from None
    if result.returncode not in allowed:
        last = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise WeyrError(f"{' '.join(command)} failed (exit {result.returncode}): " + " | ".join(last))
    return " ".join(command), result.stdout
