* well junctions of nic_osc on sg13g2 with no kit device, as rodnic writes them
c_well_g2 g2 vss 13.19f
c_well_nd3 nd3 vss 12.4f
