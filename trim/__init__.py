# ---------------------------------------------------------------------------
# trim: niala-mdac, the foreground trim procedure
# ---------------------------------------------------------------------------
"""Foreground trim procedure of the niala-mdac residue amplifier."""
