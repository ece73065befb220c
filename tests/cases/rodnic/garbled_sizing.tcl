# a sizing dict cut off after its kit, written by hand
dict create cell nic_osc kit
