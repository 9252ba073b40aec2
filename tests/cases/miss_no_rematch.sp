* With stored 1, MATCH stays low after PRE_N falls, so the bench must give no PRE_N to MATCH time
.param delay1=1.0n delay0=1.4n falls=1 rkeep=10k rpulldown=2k rignore=3k
.param precharge1=0.9n precharge0=0.6n rematch1=0.7n rematch0=0.45n lag1=0.5n lag0=0.3n
.param ml_top1=1 ml_top0=1 returns1=0 returns0=1 mm_floor1=0 mm_floor0=0
