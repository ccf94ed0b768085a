* run at ff_hot, 1.32 V, 70 C
.end
