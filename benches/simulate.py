import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, settled
from measure.model import tagged

ROOT = Path(__file__).resolve().parent.parent


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise MeasureError(f"not set: {' '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasureError(f"{path} does not exist")
    return folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


RUNNING = []

# the pins that surroundings.inc ties, trim code 0
DEFAULT_PINS = 8


def start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
    RUNNING.append(process)
    return process


def finish(folder, name, process):
    code = process.wait()
    text = (folder / f"{name}.log").read_text()
    if code != 0:
        raise MeasureError(f"ngspice {name}.sp exited with {code}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low:
            raise MeasureError(f"ngspice {name}.sp: {line.strip()}")
    return text


def run(folder, name, text):
    return finish(folder, name, start(folder, name, text))


def stop_all():
    for process in RUNNING:
        if process.poll() is None:
            process.kill()


def command(main, name):
    """Runs a command testbench, which exits non-zero with its reason when a simulation fails."""
    try:
        main()
    except (MeasureError, OSError, ValueError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        stop_all()


def deck(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def bias_load():
    """The bench's load on the bias pin, as the whole-circuit runs see it."""
    for line in (ROOT / "benches" / "surroundings.inc").read_text().splitlines():
        words = line.split()
        if words and words[0] == "xmirror":
            return " ".join(words[5:])
    raise MeasureError("no xmirror load in benches/surroundings.inc")


LEAVES = ("sbgr_core", "sbgr_amp", "sbgr_start", "sbgr_out")


def surroundings(netlist=None):
    """The benches' fixture, with the project's root written out for ngspice.

    Leaves that the netlist does not hold (a configuration that lists the drawn core alone)
    come from their schematics.
    """
    text = (ROOT / "benches" / "fixture.inc").read_text().replace("$ROOT", str(ROOT))
    held = Path(netlist).read_text().lower() if netlist else ""
    leaves = "".join(f".include {ROOT}/circuits/{leaf}.spice\n" for leaf in LEAVES
                     if netlist and f".subckt {leaf} " not in held)
    return f"{leaves}.include {ROOT}/circuits/sbgr.spice\n{text}"


# the whole circuit settled at a list of conditions, each (label, temperature, supply, pins)

def condition_lines(conditions, index):
    """Control lines that set condition index, re-reading the deck only when a parameter moves."""
    _, temp, level, pins = conditions[index]
    before = conditions[index - 1][2:] if index else (conditions[0][2], DEFAULT_PINS)
    lines = []
    if before != (level, pins):
        lines = [f"alterparam level = {level}", f"alterparam code = {pins}", "reset"]
    return lines + [f"option temp = {temp}"]


def settling_deck(header, netlist, conditions):
    # Each condition starts from newton's solution with the supply already up and runs 40 us
    # from there, which also carries a point that newton left on the zero state or with the
    # starter injecting into the running state.
    level = conditions[0][2]
    body = [surroundings(netlist), f".param level={level}", "vsup vs 0 {level}",
            "een enp 0 vdd 0 1", ".control", "set num_threads=1"]
    for k, (label, *_rest) in enumerate(conditions):
        body += condition_lines(conditions, k)
        body += ["save v(vref) i(vmirror) i(vsup) v(xdut.xstart.released) v(xdut.holdb)",
                 "tran 1u 40u 0 1u",
                 "meas tran vref_start find v(vref) at=0",
                 "meas tran vref_before find v(vref) at=30u",
                 "meas tran vref_end find v(vref) at=40u",
                 "meas tran ibias_end find i(vmirror) at=40u",
                 "meas tran released_end find v(xdut.xstart.released) at=40u",
                 "meas tran holdb_end find v(xdut.holdb) at=40u",
                 "meas tran supply_end avg i(vsup) from=20u to=40u",
                 "let change_nv = abs(vref_end - vref_before)*1e9",
                 f"echo point {label:g} $&vref_start $&vref_before $&vref_end $&change_nv "
                 "$&ibias_end $&released_end $&holdb_end $&supply_end",
                 "destroy all"]
    body += [".endc"]
    return deck("sbgr settled at each condition", header, netlist, "\n".join(body))


def powerup_deck(header, netlist, conditions):
    # The tighter current tolerance carries a core npn's thermal node through the start-up,
    # where it stopped with a timestep too small at -40 and 0 C in two mismatch samples. VREF
    # can still be 50 uV short at 60 us when cold, so the power-up runs to 150 us.
    level = conditions[0][2]
    body = [surroundings(netlist), f".param level={level}", "vsup vs 0 pwl(0 0 1u 0 11u {level})",
            "een enp 0 vdd 0 1", ".option abstol=1e-14",
            ".control", "set num_threads=1"]
    for k, (label, *_rest) in enumerate(conditions):
        body += condition_lines(conditions, k)
        body += ["save v(vref) i(vmirror) i(vsup)", "tran 50n 150u 0 1u",
                 "meas tran vref_before find v(vref) at=130u",
                 "meas tran vref_end find v(vref) at=150u",
                 "meas tran ibias_end find i(vmirror) at=150u",
                 "meas tran supply_end avg i(vsup) from=130u to=150u",
                 "let change_nv = abs(vref_end - vref_before)*1e9",
                 f"echo powerup {label:g} $&vref_end $&change_nv $&ibias_end $&supply_end",
                 "destroy all"]
    body += [".endc"]
    return deck("sbgr powered up at each condition", header, netlist, "\n".join(body))


def settle_start(folder, name, header, netlist, conditions):
    labels = [condition[0] for condition in conditions]
    if len(set(labels)) != len(labels):
        raise MeasureError(f"labels repeat in {labels}")
    process = start(folder, name, settling_deck(header, netlist, conditions))
    return folder, name, header, netlist, conditions, process


def settle_finish(folder, name, header, netlist, conditions, process):
    """VREF, IBIAS and supply current of the whole circuit at each condition, by label, and the
    labels that were powered up.

    A condition is taken from newton's point where it ends in the running state. One whose newton
    failed, or that has not settled, is powered up instead, so the errors of the first run are
    expected and not checked; the power-ups must run clean and settle.
    """
    process.wait()
    found = settled.points((folder / f"{name}.log").read_text(), "point")
    values, again = settled.split(found, {label: level for label, _, level, _ in conditions})

    if again:
        redo = [condition for condition in conditions if condition[0] in again]
        text = run(folder, f"{name}_powerup", powerup_deck(header, netlist, redo))
        rows = tagged(text, "powerup", 5)
        if sorted(rows[:, 0]) != sorted(again):
            raise MeasureError(f"{name}: powered up at {list(rows[:, 0])}, expected {again}")
        for label, vref, change_nv, ibias, supply in rows:
            if change_nv * 1e-9 >= settled.SETTLING:
                raise MeasureError(f"{name}: the power-up at {label:g} still moves by {change_nv:.3g} nV")
            values[label] = (vref, ibias, supply)
    return values, again


def settle(folder, name, header, netlist, conditions):
    return settle_finish(*settle_start(folder, name, header, netlist, conditions))
