"""Foreground trim procedure of the niala-mdac residue amplifier."""
