"""Behavioural model of OkeStackCorrelator (architecture section 4): the multiplier, the capture,
the readout, noise and detection over code-modulated trains, with its parameters fitted from
block simulations (model/decks.py, model/blocks.py) and compared with the whole circuit by the
command bench `model` (model/bench.py)."""
