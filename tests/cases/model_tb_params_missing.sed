# Deliberate test input, not a fix: the parameter list loses its IV entry,
# so the model alone would run on IV's default. tests/model_tb.sh applies
# this (sed -E) to a copy of the parameter file; the bench's compile or run
# must fail.
s/, *\.IV\([^)]*\)//
