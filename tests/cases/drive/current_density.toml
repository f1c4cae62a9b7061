[Metal1]
ma_per_um = 1.0

[Cont]
ma_each = 0.3
