* The ground rail carries the larger step
.param order=1 ground=1.4
