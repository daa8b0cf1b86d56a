* provisional set points from a scratch detector sweep, until tools/vset_table.py has run
.param vset15=0.1385 vset17=0.1770 vset19=0.2308 vset21=0.3027 vset23=0.3962 vset25=0.5178 vset26=0.5917 vset27=0.6761 vset29=0.8800
