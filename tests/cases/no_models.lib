* A model library with an empty tt section, for decks whose circuit has no transistor
* (the measurement tests on an RC stage and on a known capacitor).
.lib tt
.endl tt
