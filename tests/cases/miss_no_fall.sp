* MATCH never falls, so the bench must give no resolve time
.param delay1=1.0n delay0=1.4n falls=0 rkeep=5k rpulldown=2k rignore=3k
