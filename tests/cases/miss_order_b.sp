* Stored 0 resolves first, keeper against the weaker pull-down
.param delay1=1.4n delay0=1.0n falls=1 rkeep=10k rpulldown=3k rignore=2k
