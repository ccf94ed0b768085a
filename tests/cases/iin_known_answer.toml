# The sign-off configuration with three times its time-outs, for the known-answer test of the
# input-current bench, whose two runs share the cores with the whole sign-off
include = "signoff/azbuf.toml"
patience = 3
