* broken: includes a file that is missing
.include benches/missing.inc
.end
