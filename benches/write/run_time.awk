# ------------------------------------------------------------------------------
# run_time.awk: run time of an ngspice batch run from its log
# ------------------------------------------------------------------------------
/^Total elapsed time \(seconds\) = / { seconds = $NF }

END {
    if (seconds !~ /^[0-9]+(\.[0-9]*)?$/) {
        print "run_time.awk: no elapsed time in the log" > "/dev/stderr"
        exit 1
    }
    print "run_s = " seconds
}
