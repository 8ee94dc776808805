wake: stand-in deck
.end
