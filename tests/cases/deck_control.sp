* deck with a control block
v1 a 0 1
.control
op
echo "v = $&v(a)"
.endc
