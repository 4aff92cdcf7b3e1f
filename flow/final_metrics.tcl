# Metrics are skipped at the earlier stages and reported here.
set ::env(SKIP_REPORT_METRICS) 0
