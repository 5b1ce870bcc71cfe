* deck: a test case of kowgain.model.expand (a made-up project tree)
.include cells/pixel3t.spice
.include benches/part.inc
V1 a 0 1
.end
