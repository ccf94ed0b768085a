# The sign-off configuration with three times its time-outs, for the known-answer test of the
# input-current bench, whose runs take longer than the time-out that keeps a CI run short
include = "signoff/azbuf.toml"
patience = 3
