* Stored 0 resolves first, keeper against the weaker pull-down; stored 0 returns later and lags more
.param delay1=1.4n delay0=1.0n falls=1 rkeep=10k rpulldown=3k rignore=2k
.param precharge1=0.6n precharge0=0.9n rematch1=0.45n rematch0=0.7n lag1=0.3n lag0=0.5n
.param ml_top1=1 ml_top0=1 returns1=1 returns0=1 mm_floor1=0 mm_floor0=0
