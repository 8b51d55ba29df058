* metsdd decay: small-signal tail of pre_out after 1 fC at 10 pA, and I0 from DC levels at 10, 30 and 100 pA
.include benches/decay.inc
.end
