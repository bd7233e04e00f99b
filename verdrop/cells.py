# Cells built by the project

from verdrop.primitives.mirror import MirrorSpec

# Unit sizes are argued in doc/mirrors.md
MIRRORS = [
    MirrorSpec(name="verdrop_nmirror_8", device="nfet_01v8_lvt", w=1.0, l=1.0, n=8),
    MirrorSpec(name="verdrop_pmirror_8", device="pfet_01v8_lvt", w=2.0, l=1.0, n=8),
]


def all_cells():
    return [spec.name for spec in MIRRORS]
