broken deck: an element with a missing node
r1 a 1k
.control
op
.endc
.end
