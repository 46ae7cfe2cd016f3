* deck only, its run.log is missing
