"""Bench drive shared by the command benches; bench/supplies.sp holds the supplies and clock."""

# op-amp benches: supplies, references and phases held in one state
OPAMP_SUPPLIES = """\
vavdd avdd 0 {vdd}
vrefp refp 0 0.8
vrefn refn 0 0.4
vvcm vcm 0 0.6
"""

OPAMP_PHASES = """\
vpa pa 0 {pa}
vpab pab 0 {pab}
vpb pb 0 {pb}
vpbb pbb 0 {pbb}
"""

# op-amp a's bias from the bias bank and the bench current
BIAS_BANK = """\
iibias avdd ibias 20u
ven en 0 {vdd}
venb enb 0 0
xbias ibias en enb ib_a ib_b ib_c ib_p1 ib_p2 vtop vtp vtn vt3p vt3n refp refn avdd 0 bias
"""

# op-amp a fed by the bench alone, with the bias bank's 10 ua and top-plate bias
BENCH_BIAS = """\
iib_a avdd ib_a 10u
vvtop vtop 0 0.3
"""

# differential input through 100 ohm a pin
INPUT = """\
vinp inp_source 0 pwl({inp})
vinn inn_source 0 pwl({inn})
rinp inp_source inp 100
rinn inn_source inn 100
"""

CLOCK_FALL_NS = 40.1
CLOCK_RISE_NS = 20.1
PERIOD_NS = 40.0
RAMP_NS = 50.0


def opamp_bias(vdd, phase, bank=True):
    """Phase "a" connects the op-amp to its ina inputs, "b" to its inb inputs. Without the bank the
    bench feeds ib_a and vtop itself."""
    levels = {"pa": vdd, "pab": 0, "pb": 0, "pbb": vdd} if phase == "a" else \
             {"pa": 0, "pab": vdd, "pb": vdd, "pbb": 0}
    bias = BIAS_BANK.format(vdd=vdd) if bank else BENCH_BIAS
    return OPAMP_SUPPLIES.format(vdd=vdd) + bias + OPAMP_PHASES.format(**levels)


def differential_input(inp, inn):
    return INPUT.format(inp=inp, inn=inn)

