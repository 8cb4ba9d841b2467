# ============================================================================
# bench.py   entry point shared by the command benches
# ============================================================================
import sys

from model.parameters import ParameterError
from model.record import RecordError

from . import ngspice, search, spectrum

FAILURES = (search.SearchError, ngspice.SimulationError, spectrum.ReadingError, ParameterError, RecordError, ValueError)


def main(name, function):
    """Run a bench body; a failed simulation, search or reading exits non-zero with its reason.

    The last line gives the CPU seconds of every simulation that the bench ran,
    on a failure too, so that the cost of every run can be added up.
    """
    try:
        lines = function()
    except FAILURES as error:
        print(f"simulation_cpu_s = {ngspice.cpu_seconds():.1f}", flush=True)
        sys.exit(f"{name}: {error}")
    lines.append(f"simulation_cpu_s = {ngspice.cpu_seconds():.1f}")
    print("\n".join(lines))
