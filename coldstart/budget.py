# ==============================================================================
#  budget.py -- time step and run length of every bench deck
# ==============================================================================

import math
from pathlib import Path
import re

from . import extract

CORNERS = {"ss_0c": 0, "tt": 27, "ff_70c": 70}      # corner: temperature in C
DC      = "DC"
HEADER  = ("| bench | steps a period | periods at ss_0c | periods at tt "
           "| periods at ff_70c |")
WHOLE   = 1e-6                                      # furthest a count is from an integer


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Numbers
# ------------------------------------------------------------------------------

INTEGER = re.compile(r"\d{1,3}(?:,\d{3})+|\d+")


def number(text, where):
    try:
        return extract.number(text.strip())
    except extract.ExtractError:
        raise BudgetError(f"{where}: '{text.strip()}' is not a number")


def count(value, where, least=1):
    whole = round(value)
    if abs(value - whole) > WHOLE:
        raise BudgetError(f"{where}: {value:.9g} is not a whole count")
    if whole < least:
        raise BudgetError(f"{where}: count of {whole}")
    return whole


def corner_temperature(text, where):
    value = number(text, where)
    for temperature in CORNERS.values():
        if abs(value - temperature) < 0.01:
            return temperature
    raise BudgetError(f"{where}: {value:g} C is no corner temperature")


# ------------------------------------------------------------------------------
#  Deck lines
# ------------------------------------------------------------------------------

def statements(path):
    """Netlist cards and control lines of a deck, title and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    netlist, control, blocks, inside = [], [], 0, False
    for line in lines:
        word = line.lower()
        if word == ".control":
            if inside:
                raise BudgetError(f"{path}: .control inside a control block")
            inside, blocks = True, blocks + 1
        elif word == ".endc":
            if not inside:
                raise BudgetError(f"{path}: .endc without .control")
            inside = False
        elif inside:
            control.append(line)
        else:
            netlist.append(line)
    if inside:
        raise BudgetError(f"{path}: control block without .endc")
    if blocks > 1:
        raise BudgetError(f"{path}: {blocks} control blocks")
    return netlist, control


# ------------------------------------------------------------------------------
#  Transient from a .param period and a .tran card
# ------------------------------------------------------------------------------

PERIOD_CARD = re.compile(r"\.param\s+period\s*=\s*(\S+)", re.I)
TRAN_CARD   = re.compile(r"\.tran\s+(\S+)\s+(\S+)(?:\s+uic)?", re.I)


def card_run(bench, netlist):
    periods = [line for line in netlist if re.match(r"\.param\s+period\b", line, re.I)]
    trans = [line for line in netlist if re.match(r"\.tran\b", line, re.I)]
    if len(periods) != 1 or len(trans) != 1:
        raise BudgetError(f"{bench}: {len(periods)} .param period cards and "
                          f"{len(trans)} .tran cards, expected one each")

    period = PERIOD_CARD.fullmatch(periods[0])
    tran = TRAN_CARD.fullmatch(trans[0])
    if period is None or tran is None:
        raise BudgetError(f"{bench}: unread card '{trans[0] if period else periods[0]}'")

    period = number(period.group(1), f"{bench} period")
    step = number(tran.group(1), f"{bench} .tran step")
    stop = number(tran.group(2), f"{bench} .tran stop")
    if period <= 0 or step <= 0:
        raise BudgetError(f"{bench}: period {period:g} s and step {step:g} s")

    steps = count(period / step, f"{bench} steps a period")
    length = count(stop / period, f"{bench} periods")
    return steps, {temperature: length for temperature in CORNERS.values()}


# ------------------------------------------------------------------------------
#  Transient set in the control block from the temperature
# ------------------------------------------------------------------------------

TEMPERATURE = re.compile(r"if\s+abs\(\s*celsius\s*-\s*(\S+?)\s*\)\s*<\s*0\.01")
LET         = re.compile(r"let\s+(\w+)\s*=\s*(.+?)")
NAMES       = {"fclk", "periods", "period", "step", "stop", "settle"}
EXTENSION   = re.compile(r"settle\s*\+\s*ceil\(\s*(\S+)\s*/\s*period\s*-\s*1e-6\s*\)"
                         r"\s*\+\s*(\S+)")
FORMS       = {"period": re.compile(r"1\s*/\s*fclk"),
               "step":   re.compile(r"period\s*/\s*(\S+)"),
               "stop":   re.compile(r"periods\s*\*\s*period"),
               "settle": re.compile(r"periods")}
TRAN_RUN    = re.compile(r"tran\s+\$&step\s+\$&stop(?:\s+uic)?")


def temperature_blocks(bench, control):
    """{temperature: (fclk, periods)}, the other lines with their index, and the
    index of the first block."""
    blocks, others, first = {}, [], None
    lines = iter(enumerate(control))
    for index, line in lines:
        match = TEMPERATURE.fullmatch(line)
        if match is None:
            others.append((index, line))
            continue

        temperature = corner_temperature(match.group(1), f"{bench} block")
        where = f"{bench} at {temperature} C"
        if temperature in blocks:
            raise BudgetError(f"{where}: temperature given twice")
        first = index if first is None else first
        values = {}
        for index, line in lines:
            if line == "end":
                break
            let = LET.fullmatch(line)
            if let is None or let.group(1) not in NAMES:
                continue
            name = let.group(1)
            if name not in ("fclk", "periods") or name in values:
                raise BudgetError(f"{where}: unexpected '{line}'")
            values[name] = let.group(2)
        else:
            raise BudgetError(f"{where}: block without end")

        if values.keys() != {"fclk", "periods"}:
            raise BudgetError(f"{where}: block sets {' '.join(sorted(values)) or 'nothing'}, "
                              f"expected fclk and periods")
        clock = number(values["fclk"], f"{where} fclk")
        if clock <= 0:
            raise BudgetError(f"{where}: fclk {clock:g}")
        periods = count(number(values["periods"], f"{where} periods"), f"{where} periods")
        blocks[temperature] = (clock, periods)

    missing = [f"{temperature} C" for temperature in CORNERS.values()
               if temperature not in blocks]
    if missing:
        raise BudgetError(f"{bench}: no block at {', '.join(missing)}")
    return blocks, others, first


def control_run(bench, control):
    blocks, others, first = temperature_blocks(bench, control)

    # assignments outside the corner blocks
    found, extension, trans = {}, None, []
    for index, line in others:
        if TRAN_RUN.fullmatch(line):
            trans.append(index)
            continue
        if re.match(r"tran\b", line):
            raise BudgetError(f"{bench}: unread run '{line}'")
        let = LET.fullmatch(line)
        if let is None or let.group(1) not in NAMES:
            continue
        name, value = let.groups()

        # Both start at 0 before the corner blocks. pump_enstep then lengthens
        # its run by the EN-low window from the length it settled in.
        if name in ("fclk", "periods") and value == "0" and index < first:
            continue
        settled = "settle" in found and found["settle"][0] > first
        match = EXTENSION.fullmatch(value)
        if name == "periods" and settled and extension is None and match:
            extension = (index, match.group(1), match.group(2))
            continue

        if name not in FORMS or name in found:
            raise BudgetError(f"{bench}: unexpected '{line}'")
        match = FORMS[name].fullmatch(value)
        if match is None:
            raise BudgetError(f"{bench}: unread '{line}'")
        found[name] = (index, match)

    # order of the run
    missing = [name for name in ("period", "step", "stop") if name not in found]
    if missing:
        raise BudgetError(f"{bench}: no {' or '.join(missing)} in the control block")
    if len(trans) != 1:
        raise BudgetError(f"{bench}: {len(trans)} tran runs, expected one")
    if trans[0] < max(found["step"][0], found["stop"][0]):
        raise BudgetError(f"{bench}: tran before its step or stop")
    if extension and found["stop"][0] < extension[0]:
        raise BudgetError(f"{bench}: stop set before the run is lengthened")

    # counts at each corner
    steps = count(number(found["step"][1].group(1), f"{bench} step"),
                  f"{bench} steps a period")
    if extension:
        window = number(extension[1], f"{bench} EN-low window")
        tail = count(number(extension[2], f"{bench} tail"), f"{bench} tail", least=0)
    lengths = {}
    for temperature, (clock, periods) in sorted(blocks.items()):
        if extension:
            periods += math.ceil(window * clock - 1e-6) + tail
        lengths[temperature] = periods
    return steps, lengths


# ------------------------------------------------------------------------------
#  Benches
# ------------------------------------------------------------------------------

def read_deck(path):
    """Steps a period and {temperature: periods} of one deck, or DC and None."""
    path = Path(path)
    bench = path.stem
    netlist, control = statements(path)
    cards = [line for line in netlist if re.match(r"\.tran\b", line, re.I)]
    runs = [line for line in control if re.match(r"tran\b", line)]
    sweeps = ([line for line in netlist if re.match(r"\.dc\b", line, re.I)]
              + [line for line in control if re.match(r"dc\b", line)])

    if sum(map(bool, (cards, runs, sweeps))) > 1:
        raise BudgetError(f"{bench}: more than one kind of analysis")
    if cards:
        return card_run(bench, netlist)
    if runs:
        return control_run(bench, control)
    if sweeps:
        return DC, None
    raise BudgetError(f"{bench}: no transient or DC analysis")


def read_benches(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"no bench folder {folder}")
    decks = sorted(folder.glob("*.spice"))
    if not decks:
        raise BudgetError(f"no bench decks in {folder}")
    return {deck.stem: read_deck(deck) for deck in decks}


# ------------------------------------------------------------------------------
#  Budget table
# ------------------------------------------------------------------------------

def cells(line, where):
    line = line.strip()
    if len(line) < 2 or not (line.startswith("|") and line.endswith("|")):
        raise BudgetError(f"{where}: not a table row")
    return [cell.strip() for cell in line[1:-1].split("|")]


def cell_count(cell, where):
    if not INTEGER.fullmatch(cell):
        raise BudgetError(f"{where}: '{cell}' is not a whole number")
    return count(int(cell.replace(",", "")), where)


def read_table(path):
    """{bench: (steps, {temperature: periods})} from the budget table of a Markdown file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")

    starts = [index for index, line in enumerate(lines) if line.startswith(HEADER)]
    if len(starts) != 1:
        raise BudgetError(f"{path}: {len(starts)} budget tables, expected one")
    start = starts[0]
    columns = len(cells(lines[start], f"{path}:{start + 1}"))
    rule = lines[start + 1] if start + 1 < len(lines) else ""
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", rule.strip()):
        raise BudgetError(f"{path}:{start + 2}: no rule under the budget header")

    budget = {}
    for line_number, line in enumerate(lines[start + 2:], start + 3):
        if not line.startswith("|"):
            break
        where = f"{path}:{line_number}"
        row = cells(line, where)
        if len(row) != columns:
            raise BudgetError(f"{where}: {len(row)} cells, expected {columns}")
        bench, steps, *periods = row[:2 + len(CORNERS)]
        if not re.fullmatch(r"\w+", bench):
            raise BudgetError(f"{where}: bench '{bench}'")
        if bench in budget:
            raise BudgetError(f"{where}: {bench} named twice")

        if steps == DC:
            if any(cell != "-" for cell in periods):
                raise BudgetError(f"{where}: DC bench with periods")
            budget[bench] = (DC, None)
            continue
        steps = cell_count(steps, f"{where} steps a period")
        lengths = {temperature: cell_count(cell, f"{where} periods at {corner}")
                   for (corner, temperature), cell in zip(CORNERS.items(), periods)}
        budget[bench] = (steps, dict(sorted(lengths.items())))

    if not budget:
        raise BudgetError(f"{path}: budget table without rows")
    return budget


def rows(costs, further=3):
    """Budget table rows of COSTS, with FURTHER empty cells after the counts."""
    lines = []
    for bench, (steps, periods) in costs.items():
        if periods is None:
            counts = [DC] + ["-"] * len(CORNERS)
        else:
            counts = [f"{steps:,}"] + [f"{periods[temperature]:,}"
                                       for temperature in CORNERS.values()]
        lines.append("| " + " | ".join([bench] + counts) + " |" + "  |" * further)
    return lines


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

def compare(decks, budget):
    """One line for every bench and figure on which DECKS and BUDGET differ."""
    lines = [f"{bench}: deck without a row in the budget table"
             for bench in sorted(decks.keys() - budget.keys())]
    lines += [f"{bench}: budget row without a deck"
              for bench in sorted(budget.keys() - decks.keys())]

    for bench in sorted(decks.keys() & budget.keys()):
        (steps, periods), (planned_steps, planned_periods) = decks[bench], budget[bench]
        if steps != planned_steps:
            lines.append(f"{bench}: steps a period {steps} in the deck, "
                         f"{planned_steps} in the budget")
        for corner, temperature in CORNERS.items():
            have = periods[temperature] if periods else "-"
            planned = planned_periods[temperature] if planned_periods else "-"
            if have != planned:
                lines.append(f"{bench}: periods at {corner} {have} in the deck, "
                             f"{planned} in the budget")
    return lines


def check(folder, path):
    return compare(read_benches(folder), read_table(path))
