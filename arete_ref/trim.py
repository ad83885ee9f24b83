import math
import numbers
from dataclasses import dataclass
from pathlib import Path

SETTLE = 2000
# cycles from the sample of the comparison to the next trial code, through the
# synchroniser of trim_ctrl
SYNC_STAGES = 2
KEYS = ("target", "settle", "tau", "width")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    trial: int
    applied: float
    seen: float
    kept: bool


@dataclass(frozen=True)
class Table:
    target: float
    settle: int
    tau: float
    width: int
    vref: tuple

    def check(self):
        _check_width(self.width)
        _check_settle(self.settle)
        _check_tau(self.tau)
        _check_volts(self.target, "target")
        if len(self.vref) != 2 ** self.width:
            raise TrimError(f"{len(self.vref)} VREF values for width {self.width}, "
                            f"expected {2 ** self.width}")
        for code, value in enumerate(self.vref):
            _check_volts(value, f"VREF of code {code}")
        return self


def _check_width(width):
    if isinstance(width, bool) or not isinstance(width, numbers.Integral) or width < 1:
        raise TrimError(f"width {width!r} is not a positive integer")


def _check_settle(settle):
    if isinstance(settle, bool) or not isinstance(settle, numbers.Integral) or settle < 1:
        raise TrimError(f"settling count {settle!r} is not a positive integer")


def _check_tau(tau):
    if isinstance(tau, bool) or not isinstance(tau, numbers.Real) or not math.isfinite(tau) \
            or tau < 0:
        raise TrimError(f"settling time constant {tau!r} is not a finite value of 0 or more")


def _check_volts(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value):
        raise TrimError(f"{what} {value!r} is not a finite number")


def onehot(code, width=5):
    _check_width(width)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) \
            or not 0 <= code < 2 ** width:
        raise TrimError(f"code {code!r} is outside 0 .. {2 ** width - 1}")
    return 1 << code


def approach(start, final, cycles, tau):
    """VREF seen `cycles` after the code changed, from `start` toward `final`."""
    if tau == 0:
        return final
    return final + (start - final) * math.exp(-cycles / tau)


def search_steps(table, target, settle=None, tau=0.0, width=5, start=None):
    """Each trial of the search, with the VREF seen when it was applied and when sampled.

    `start` is the VREF seen when the first trial is applied, by default that trial's
    own settled value.
    """
    settle = SETTLE if settle is None else settle
    try:
        table = tuple(table)
    except TypeError:
        raise TrimError(f"VREF table {table!r} is not a sequence") from None
    Table(target, settle, tau, width, table).check()
    first = 1 << (width - 1)
    vref = table[first] if start is None else start
    _check_volts(vref, "start VREF")

    code = 0
    steps = []
    for bit in reversed(range(width)):
        trial = code | 1 << bit
        seen = approach(vref, table[trial], settle, tau)
        kept = not seen > target
        steps.append(Step(trial, vref, seen, kept))
        vref = approach(vref, table[trial], settle + SYNC_STAGES, tau)
        if kept:
            code = trial
    return steps


def search(table, target, settle=None, tau=0.0, width=5, start=None):
    """Successive approximation on a VREF-per-code table: the final code and the trials.

    Each trial sets the next bit down and keeps it unless VREF is above the target, so
    on a monotonic settled table the search ends on the highest code whose VREF is not
    above the target (code 0 where every code is above it).
    """
    steps = search_steps(table, target, settle, tau, width, start)
    code = 0
    for step in steps:
        if step.kept:
            code = step.trial
    return code, [step.trial for step in steps]


# table files
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: '{text}' is not finite")
    return value


def _integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise TrimError(f"{where}: '{text}' is not an integer") from None


def read_table(path):
    """Read a trim table: target, settle, tau and width lines, then 'code volts' rows."""
    name = str(path)
    try:
        text = Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise TrimError(f"{name}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{name}: {error}") from None

    settings = {}
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrimError(f"{where}: expected two fields, found {len(fields)}")
        key, value = fields
        if key in KEYS:
            if rows:
                raise TrimError(f"{where}: '{key}' after the VREF rows")
            if key in settings:
                raise TrimError(f"{where}: '{key}' given twice")
            if key in ("settle", "width"):
                settings[key] = _integer(value, where)
            else:
                settings[key] = _number(value, where)
            continue
        code = _integer(key, where)
        if code != len(rows):
            raise TrimError(f"{where}: code {code} where {len(rows)} was expected")
        rows.append(_number(value, where))

    missing = [key for key in KEYS if key not in settings]
    if missing:
        raise TrimError(f"{name}: missing {', '.join(missing)}")
    try:
        return Table(vref=tuple(rows), **settings).check()
    except TrimError as error:
        raise TrimError(f"{name}: {error}") from None


def write_table(path, table, title):
    table.check()
    lines = [f"# {title}"]
    lines += [f"target {table.target!r}", f"settle {table.settle}", f"tau {table.tau!r}",
              f"width {table.width}"]
    lines += [f"{code} {value!r}" for code, value in enumerate(table.vref)]
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")
