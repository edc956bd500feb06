# Deliberate test input, not a fix: the parameter list loses its IT2 entry
# (one line of the generated list), so the model alone would run on IT2's
# default. tests/model_tb.sh applies this (sed -E) to a copy of the parameter
# file; the bench's compile or run must fail.
/^ *\.IT2\(/d
