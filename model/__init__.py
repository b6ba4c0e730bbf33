"""Real-number model of the Guelift bank and its per-corner fit."""
