"""Cycle schedule of the read bench, shared by its stimulus and its measurement.

The checkerboard is first written to every row. Then the inverse is written to
row r while row r + 1 is read, so every checkerboard word is read after other
rows have been written, and an aliased row reads back the inverse. Last, every
row is read in order, and every Q bit toggles from one cycle to the next.
"""

ROWS = 16
BITS = 16
PERIOD_NS = 5.0
FIRST_EDGE_NS = 180.0
WINDOW_NS = 0.3


def checkerboard(row):
    return [(row + bit) % 2 for bit in range(BITS)]


def inverse(row):
    return [1 - value for value in checkerboard(row)]


def cycles():
    """One dict a cycle: write (row, word) or None, read (row, expected word) or None."""
    schedule = []
    for row in range(ROWS):
        schedule.append({"write": (row, checkerboard(row)), "read": None, "phase": "fill"})
    schedule.append({"write": None, "read": (0, checkerboard(0)), "phase": "swap"})
    for row in range(ROWS):
        read = (row + 1, checkerboard(row + 1)) if row + 1 < ROWS else None
        schedule.append({"write": (row, inverse(row)), "read": read, "phase": "swap"})
    for row in range(ROWS):
        schedule.append({"write": None, "read": (row, inverse(row)), "phase": "final"})
    return schedule


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def stop_ns():
    return edge_ns(len(cycles())) + 1.0


def energy_cycles():
    """Read-only cycles whose every Q bit toggles: all final reads but the first."""
    return [index for index, cycle in enumerate(cycles()) if cycle["phase"] == "final"][1:]


ACCESS_ROW_ONE = 15
ACCESS_ROW_ZERO = 0
ACCESS_ROW_WRITTEN = 3


def access_cycles():
    """Access bench: the sensed column, with neighbours holding the opposite data.

    Row 15 holds 1 (neighbours 0) and every other row 0 (neighbours 1). Reads
    then alternate between rows 0 and 15, so every address bit and Q toggle,
    while row 3 is written with the data opposite to the word being read.
    """
    schedule = []
    for row in range(ROWS):
        own = int(row == ACCESS_ROW_ONE)
        schedule.append({"write": (row, own, 1 - own), "read": None})
    for index in range(4):
        row = ACCESS_ROW_ZERO if index % 2 == 0 else ACCESS_ROW_ONE
        expected = int(row == ACCESS_ROW_ONE)
        schedule.append({"write": (ACCESS_ROW_WRITTEN, 1 - expected, 1 - expected), "read": (row, expected)})
    return schedule


def access_timed_cycles():
    """Cycles whose read toggles Q: all reads but the first."""
    return [index for index, cycle in enumerate(access_cycles()) if cycle["read"]][1:]


def access_stop_ns():
    return edge_ns(len(access_cycles())) + 1.0


SENSE_FIRST_EDGE_NS = 260.0
SENSE_ONE_CYCLE = 0
SENSE_ZERO_CYCLE = 1
SENSE_PROBE_CYCLES = list(range(2, 14))


def sense_cycles():
    """Sense bench: row 0 is written with 1 and rows 1 to 15 with 0 before the
    first edge.

    The first edge comes once the ladder has settled from the supply ramp.
    Rows 0 and 1 are read, then row 0 is read twelve more times with its
    bitline forced to a stepped level from the moment the precharge lets go
    until STROBE rises.
    """
    reads = [(0, 1), (1, 0)] + [(0, 1)] * len(SENSE_PROBE_CYCLES)
    return [{"write": None, "read": read} for read in reads]


def sense_edge_ns(cycle):
    return SENSE_FIRST_EDGE_NS + cycle * PERIOD_NS


def sense_stop_ns():
    return sense_edge_ns(len(sense_cycles())) + 1.0


REF_DATA_FIRST_EDGE_NS = 260.0
REF_DATA_READS = 8


def ref_data_cycles():
    """REF under data: row 0 is written all 0 and row 1 all 1, then the two are
    read in turn, so that every column's decision and every Q bit flip together
    in each read.

    The first edge waits for the ladder to settle from the supply ramp, as the
    sense bench's does.
    """
    zeros, ones = [0] * BITS, [1] * BITS
    schedule = [{"write": (0, zeros), "read": None}, {"write": (1, ones), "read": None}]
    for index in range(REF_DATA_READS):
        row = index % 2
        schedule.append({"write": None, "read": (row, ones if row else zeros)})
    return schedule


def ref_data_edge_ns(cycle):
    return REF_DATA_FIRST_EDGE_NS + cycle * PERIOD_NS


def ref_data_stop_ns():
    return ref_data_edge_ns(len(ref_data_cycles())) + 1.0
