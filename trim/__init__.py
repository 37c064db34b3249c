"""scout-iref production trim: TC first at 25 C and 85 C, magnitude second.

The procedure (trim.procedure) is a state machine on the tester's record
(trim.record); trim.die runs it on a simulated die in ngspice."""

from .procedure import (Codes, RecordError, Request, Row, check_target, choose_tc, next_step,
                        procedure, run_trim, slope_at, trim_die)
from .record import read_record, write_codes, write_record
from .die import DeadDie, DieError, Reading, SimulatedDie

__all__ = ["Codes", "RecordError", "Request", "Row", "check_target", "choose_tc", "next_step", "procedure",
           "run_trim", "slope_at", "read_record", "write_codes", "write_record",
           "trim_die", "DeadDie", "DieError", "Reading", "SimulatedDie"]
