# Routed sequencer at one Liberty corner
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)

# Read the SDC between two reads of the parasitics
# A set_load made after read_spef is timed wrongly until the parasitics are read again.
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)
