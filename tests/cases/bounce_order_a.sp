* Worst margin in the VDD-down polarity, higher VDD peak in the VDD-up one
.param order=1 ground=1
