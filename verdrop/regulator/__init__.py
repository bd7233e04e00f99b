# Regulator checks and bench runs

from verdrop.regulator.benches import bench_deck, printed_figures, run_bench
from verdrop.regulator.quick import VREF, dc_point, header, kick, settled, true_point

__all__ = ["VREF", "bench_deck", "dc_point", "header", "kick", "printed_figures", "run_bench", "settled",
           "true_point"]
