"""ngspice decks and runs, and the hand calculations held against them."""
