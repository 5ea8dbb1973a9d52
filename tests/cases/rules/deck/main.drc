# Small deck in the kit's main style, for the rule dump tests.
# %include rule_decks/beol/metal.drc
