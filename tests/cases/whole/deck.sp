small: a deck with one include and the trim code
.param trim_code = 6
.include tests/cases/whole/part.spice
.end
