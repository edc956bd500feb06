# Deliberate test input, not a fix: TBH is misspelt TBHOT in the parameter
# list. tests/model_tb.sh applies this (sed -E) to a copy of the parameter
# file; the bench's compile or run must fail.
s/\.TBH\(/.TBHOT(/
