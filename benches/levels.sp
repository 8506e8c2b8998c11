* the levels above the leaf cells, included by the benches that need them
.include ../circuits/charge_pump.spice
.include ../circuits/dll_control.spice
.include ../circuits/synchroniser.spice
.include ../circuits/tile.spice
.include ../circuits/end_tile.spice
.include ../circuits/replica_slow.spice
.include ../circuits/replica_fast.spice
.include ../circuits/array.spice
.include ../circuits/channel.spice
