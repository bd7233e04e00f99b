# Cells built by the project

from verdrop.primitives import ladder, mimcap, mimload, mirror, pair, passarray
from verdrop.primitives.ladder import UNIT_LENGTH, LadderSpec
from verdrop.primitives.mirror import MirrorSpec
from verdrop.primitives.pair import PairSpec
from verdrop.primitives.passarray import PassSpec

# Unit sizes are argued in doc/mirrors.md
MIRRORS = [
    MirrorSpec(name="verdrop_nmirror_8", device="nfet_01v8_lvt", w=1.0, l=1.0, n=8),
    MirrorSpec(name="verdrop_pmirror_8", device="pfet_01v8_lvt", w=2.0, l=1.0, n=8),
    MirrorSpec(name="verdrop_pmirror_svt_8", device="pfet_01v8", w=2.0, l=1.0, n=8),
]

PAIRS = [
    PairSpec(name="verdrop_npair", device="nfet_01v8_lvt", w=1.0, l=1.0),
    PairSpec(name="verdrop_ppair", device="pfet_01v8_lvt", w=2.0, l=0.5),
]

# Unit segments of about 100 kOhm, argued in verdrop/primitives/ladder.py
LADDERS = [
    LadderSpec("verdrop_divider", UNIT_LENGTH, 0.35, 12,
               (("VSENSE", 0), ("FB", 6), ("VSS", 12)), target=1.2e6),
    LadderSpec("verdrop_ra", UNIT_LENGTH, 0.35, 20, (("A", 0), ("VSS", 20)), target=2.0e6),
    LadderSpec("verdrop_rb", UNIT_LENGTH, 0.35, 16, (("VIN", 0), ("B", 16)), target=1.6e6),
]

# Least area for the vout row at 1.6 V and 5 mA, and its half for the planted fault
PASS_ARRAYS = [
    PassSpec("verdrop_pass_40", 40),
    PassSpec("verdrop_pass_20", 20),
]

# Compensation capacitors of the regulator, stacked MIM
COMPENSATION_CAPS = [mimcap.CAP_10P, mimcap.CAP_5P]

MIM_LOADS = [mimload.TILE]

# each group of specs with the generator that draws it
GROUPS = [
    (mirror, MIRRORS),
    (pair, PAIRS),
    (ladder, LADDERS),
    (passarray, PASS_ARRAYS),
    (mimcap, COMPENSATION_CAPS),
    (mimload, MIM_LOADS),
]


def generated():
    """Every (generator, spec) pair, in build order."""
    return [(module, spec) for module, specs in GROUPS for spec in specs]


def all_cells():
    return [spec.name for _, spec in generated()]
