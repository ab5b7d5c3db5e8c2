# fr_direct_qb: one bit a PC cycle (cycle 0 first); A and B are dual rail (AB, BB their inverses).
# The flip-flop's start is unknown: cycle 0 is not read.
inputs:
  A: "01101001"
  B: "11011011"
dual_rail: [A, B]
outputs: [Y]
unread: 1
