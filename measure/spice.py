import os
import re
import subprocess
import sys

from .waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+(at|from|to)\s*=.*)?\s*$")


def spiceinit(folder):
    """ngspice start-up file of a run folder: one thread and the kit's compiled models."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(models, name)}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, deck_name, deck_text, timeout):
    """Run one ngspice deck in folder; returns the log text, raising on any failure."""
    return finish(start(folder, deck_name, deck_text), timeout)


def check(text, returncode, path, log_path):
    if returncode != 0:
        raise WaveError(f"ngspice exited {returncode} on {path}; see {log_path}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "failed!" in lowered or "simulation(s) aborted" in lowered:
            raise WaveError(f"{path}: {line.strip()}")


def figures(text):
    """name = number lines of a log, as {name: float}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def converter_fixture(path="benches/converter.inc"):
    """Lines of the whole-converter fixture, with $ROOT filled in."""
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read().replace("$ROOT", ROOT).splitlines()


def start(folder, deck_name, deck_text):
    """Start one ngspice run in its own folder; finish() collects it."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    path = os.path.join(folder, deck_name)
    with open(path, "w") as handle:
        handle.write(deck_text)
    log_path = path.rsplit(".", 1)[0] + ".log"
    log = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log, path, log_path


def finish(started, timeout):
    process, log, path, log_path = started
    try:
        process.wait(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        process.kill()
        raise WaveError(f"ngspice ran over {timeout} s on {path}") from error
    finally:
        log.close()
    with open(log_path) as handle:
        text = handle.read()
    check(text, process.returncode, path, log_path)
    return text


def bench_main(main, name, errors=()):
    """Exit with main()'s status, or 1 with a one-line message on a failed run."""
    try:
        sys.exit(main())
    except (KeyError, OSError, WaveError, *errors) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)
