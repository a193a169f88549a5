* deck source for the kdfit::write_deck tests
.param rng=@RNG@
vin inp 0 pwl(
@PWL@ )
.end
