# ------------------------------------------------------------------------------
# settling_deck.py
# Trim settling deck with the bank named by path
# ------------------------------------------------------------------------------

from sim import corners

DECK = corners.ROOT / "benches" / "r12_trim_settling.sp"


def body():
    # the deck names the bank by its path in the project
    text = DECK.read_text()
    return text.replace(".include circuits/", f".include {corners.ROOT / 'circuits'}/")
