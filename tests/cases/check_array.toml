cell = "array"
tolerance_um = 0.05
guard_ring = true
shared = ["VBIAS", "VCAS", "VSS"]
centred = ["O*"]

[cells]
OA = 2
OB = 2
