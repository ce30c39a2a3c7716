"""Phase-domain model of the duty-cycled PLL."""
