from ratehalfclock.cells.logic import SOURCE, Column, Gate, build

NMOS_WIDTH = 620
PMOS_WIDTH = 1000


def inverter(t, drive):
    a = Gate("A")
    sequence = [Column(SOURCE)]
    for finger in range(drive):
        drain_or_source = Column("Y") if finger % 2 == 0 else Column(SOURCE)
        sequence += [a, drain_or_source]
    sites = {1: 3, 4: 8}[drive]
    return build(t, f"rhc_inv_{drive}", sites, sequence, NMOS_WIDTH, PMOS_WIDTH,
                 [("A", "input"), ("Y", "output")])


def buffer(t, drive):
    """First stage a single inverter finger sharing its source with the output stage."""
    a = Gate("A", contact="below")
    x = Gate("mid")
    sequence = [Column("mid"), a, Column(SOURCE)]
    for finger in range(drive):
        sequence += [x, Column("X") if finger % 2 == 0 else Column(SOURCE)]
    sites = {1: 5, 4: 10}[drive]
    return build(t, f"rhc_buf_{drive}", sites, sequence, NMOS_WIDTH, PMOS_WIDTH,
                 [("A", "input"), ("X", "output")])
