# ==============================================================================
# ngspice.py    block runs of the model benches in ngspice
# ==============================================================================
import os
import re
import resource
import subprocess

from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)['"]?\s*$""", re.IGNORECASE)
# ngspice's messages of a run whose results are worthless
FAILURE = re.compile(r"^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|Timestep too small|no such command|"
                     r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                     r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit",
                     re.IGNORECASE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.MULTILINE)


def cpu_seconds():
    """User and system time of the finished child processes, in seconds."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def context():
    """The corner's model header, the bench's cells and its run folder, as the sign-off gives them to a command."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir")}
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None


def inlined(path, top=True):
    """A bench file with its own includes read in and $ROOT filled in, less the title line of the top file."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if top and lines and not lines[0].startswith(("*", ".")):
        lines = lines[1:]
    text = []
    for line in lines:
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, line)
        match = INCLUDE.match(line)
        if match:
            name = os.path.expandvars(match.group(1))
            text += inlined(os.path.join(os.path.dirname(path), name) if not os.path.isabs(name) else name, False)
        else:
            text.append(line)
    return text


def write_deck(run, name, body, params=None, temp=None, lines=(), tail=()):
    """One deck in the run folder: the corner's header and the cells, then the parameters, then the body.
    tail goes after the body, ahead of its .end, where it overrides the body's own .param lines."""
    deck = [f"{name}    model block run", f".include {run['header']}", f".include {run['netlist']}"]
    deck += [f".param {key} = {value}" for key, value in (params or {}).items()]
    if temp is not None:
        deck.append(f".temp {temp}")
    deck += list(lines)
    text = body if isinstance(body, list) else inlined(body)
    ends = [index for index, line in enumerate(text) if line.strip().lower() == ".end"]
    cut = ends[0] if ends else len(text)
    deck += text[:cut] + list(tail) + [".end"]
    path = os.path.join(run["dir"], f"{name}.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(deck) + "\n")
    return path


def simulate(run, name, body, params=None, temp=None, lines=(), tail=(), minutes=30):
    """Run one deck and return the figures that it printed; a failed run or an ngspice error fails."""
    path = write_deck(run, name, body, params, temp, lines, tail)
    log = os.path.join(run["dir"], f"{name}.log")
    before = cpu_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=run["dir"], timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran out of its {minutes} minutes") from None
    with open(log, "w") as stream:
        stream.write(done.stdout + done.stderr + f"\nblock run CPU time {cpu_seconds() - before:.2f} s\n")
    errors = [line for line in (done.stdout + done.stderr).split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{name} failed ({errors[0].strip() if errors else 'exit ' + str(done.returncode)}); see {log}")
    return {key.lower(): float(value) for key, value in VALUE.findall(done.stdout)}
