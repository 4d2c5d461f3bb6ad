"""What a command bench is given by the sign-off: corner, files and folder."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# ngspice's failed operating point can leave the comparator's output latch balanced while cmp_clk is low and the
# latch only holds, and it then draws microamperes for as long as it holds. Decks that hold it start it set.
HELD_LATCH = ".ic v(cmp_p)=0 v(cmp_n)={vdd}"
FAILURES = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                      r"Unable to open|could not find|Too (few|many) parameters")


class SimulationError(Exception):
    """ngspice did not finish a run, or finished it with an error."""


@dataclasses.dataclass
class Setting:
    corner: str
    vdd: float
    vref: float
    vcm: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    seed: str = ""

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"this bench runs under the sign-off ('signoff sim signoff/hibsar.toml BENCH'); {', '.join(missing)} unset")
        environ = os.environ
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environ[name]).is_file():
                raise SystemExit(f"{name} names {environ[name]}, which is missing: run the bench under 'signoff sim'")
        return cls(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ.get("SIGNOFF_VREF", 0.8)),
                   float(environ.get("SIGNOFF_VCM", 0.4)), float(environ.get("SIGNOFF_TEMP", 27)), Path(environ["SIGNOFF_DIR"]),
                   Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), environ.get("SIGNOFF_SEED", ""))

    def preamble(self, title):
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          f'.include "{ROOT / "circuits" / "hibsar.sp"}"', ""])

    def supplies(self):
        """vdd, vref and vcm each through 2 Ohm onto 100 nF and then 1 nH and 0.5 Ohm of wire, with an ammeter at the macro."""
        lines = []
        for name, short, meter in (("vdd", "dd", "vsupply_meter"), ("vref", "ref", "vref_meter"), ("vcm", "cm", "vcm_meter")):
            lines += [f"{name}_source {name}_board 0 {{{name}}}", f"r{short} {name}_board {name}_bypass 2", f"c{short} {name}_bypass 0 100n",
                      f"l{short} {name}_bypass {name}_wire 1n", f"r{short}_wire {name}_wire {name}_pin 0.5", f"{meter} {name}_pin {name} 0"]
        return "\n".join(lines + [""])

    def run(self, deck, name, minutes=30):
        """Run one deck in the bench's folder and return what ngspice printed."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} did not finish within {minutes} minutes") from None
        output = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(output)
        if done.returncode != 0 or FAILURES.search(output):
            found = FAILURES.search(output)
            raise SimulationError(f"{name} failed ({found[0] if found else f'exit {done.returncode}'}); see {self.folder / (name + '.log')}")
        return output

    def link(self, target, name):
        """A link in the run folder, because ngspice lowers the case of a path that d_cosim is given."""
        path = self.folder / name
        path.unlink(missing_ok=True)
        path.symlink_to(target)
        return f"./{name}"


def require(path, target):
    """A build product that a bench needs, checked before its first simulation."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing: run 'make {target}' first")
    return path


def progress(stage):
    """A stage of a long bench, on standard error so that the sign-off never reads it as a figure."""
    print(f"{Path(sys.argv[0]).stem}: {stage}", file=sys.stderr, flush=True)


def command(main, name):
    """Run a command bench. A failed simulation or measurement ends it with an error, never with figures."""
    from ..kit import KitError
    from ..measure import MeasurementError

    try:
        main()
    except (SimulationError, MeasurementError, KitError, FileNotFoundError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
