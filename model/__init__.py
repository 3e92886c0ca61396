# ---------------------------------------------------------------------------
# model: niala-mdac, the real-number model of the stage and its bench
# ---------------------------------------------------------------------------
"""Real-number model of the niala-mdac stage and its measurements."""
