* run at ss_cold, 1.08 V, 0 C
.end
