"""Production trim procedure for Polaris-ldo."""

from trim.procedure import NOMINAL_WORD, TrimError, trim_word, worst_error_pct

__all__ = ["NOMINAL_WORD", "TrimError", "trim_word", "worst_error_pct"]
