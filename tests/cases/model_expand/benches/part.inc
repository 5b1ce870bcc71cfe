* part.inc: includes a parent
.include cells/parent.spice
XP a b parent
