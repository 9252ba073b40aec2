* Worst margin in the VDD-up polarity, higher VDD peak in the VDD-down one
.param order=-1 ground=1
