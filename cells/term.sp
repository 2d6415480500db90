* term: far-end termination of a lane, 50 ohm x rscale to ground (the lane's vss).
.subckt term pad vss
Rterm pad vss {50*rscale}
.ends term
