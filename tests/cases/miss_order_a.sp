* Stored 1 resolves first, keeper against the weaker ignore stack
.param delay1=1.0n delay0=1.4n falls=1 rkeep=10k rpulldown=2k rignore=3k
