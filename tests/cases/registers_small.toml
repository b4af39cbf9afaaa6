address_width = 6
data_width = 16

[[register]]
name = "mode"
address = 0x04
[[register.field]]
name = "level"
lsb = 0
width = 3
access = "rw"
reset = 4
values = ["off", "low", "high"]
[[register.field]]
name = "on"
lsb = 4
width = 1
access = "rw"
reset = 1

[[register]]
name = "table"
address = 0x10
count = 2
stride = 2
[[register.field]]
name = "entry"
lsb = 0
width = 16
access = "rw"
reset = [4096, 8192]

[constants]
settle_cycles = 24
