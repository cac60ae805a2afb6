"""Timing, levels and slicer names of the receive slice that every bench's decks share."""

UI = 500e-12
CLOCK_PERIOD = 2 * UI
BIT_RATE = 1 / UI
TX_SWING = 0.8
TX_CM = 0.6
TX_RAMP = 100e-12
CLOCK_SWING = 0.6
CLOCK_RAMP = 50e-12
DATA_START = 2e-9
WORD_PERIOD = 8 * UI
SLICERS = ["ehp", "ehn", "ee", "ohp", "ohn", "oe"]
PHASE_CLOCKS = {"even": "clk", "odd": "clkb"}
