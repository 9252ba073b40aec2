* With stored 0, ML comes back to 90% of VDD alone, so the bench must give no precharge time
.param delay1=1.0n delay0=1.4n falls=1 rkeep=10k rpulldown=2k rignore=3k
.param precharge1=0.9n precharge0=0.6n rematch1=0.7n rematch0=0.45n lag1=0.5n lag0=0.3n
.param ml_top1=1 ml_top0=0.9 returns1=1 returns0=1 mm_floor1=0 mm_floor0=0
