* deck_empty_figure.sp: prints a figure with no number
v1 a 0 1
r1 a 0 1k
.control
op
echo "current_ma = "
.endc
.end
