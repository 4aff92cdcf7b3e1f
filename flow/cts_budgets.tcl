# The port budgets count from the built tree's mean clock arrival, so the constraints are read again once the
# tree is in place.
set ::clock_tree_built 1
source $::env(AARGATE_SDC)
