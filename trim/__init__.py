"""Production trim procedure for Polaris-ldo."""

from trim.procedure import TrimError, trim_word, worst_error_pct

__all__ = ["TrimError", "trim_word", "worst_error_pct"]
