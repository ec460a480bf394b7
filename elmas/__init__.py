"""ELMAS latch-up guard: trim procedure and bench measurements."""
