* A deck template with a placeholder nobody fills: rendering must refuse it.
V1 a 0 1
R1 a 0 {{rload}}
.op
.end
