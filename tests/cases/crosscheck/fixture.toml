# ==============================================================================
#  fixture.toml -- inverter deck run by signoff for the crosscheck
# ==============================================================================

include = "signoff/startup.limits.toml"
name    = "crosscheck_fixture"

[[cell]]
name      = "inverter"
schematic = "tests/cases/crosscheck/inverter.spice"
layout    = ""
ports     = "A Y VDD VSS"

[[bench]]
name = "inverter"
deck = "tests/cases/crosscheck/inverter_bench.spice"
