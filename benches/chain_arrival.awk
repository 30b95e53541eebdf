# worst arrival at the chain's port out from hopdelay's sink CSV: every stage inverts, and the chain's input
# arrives at 0 on both edges; run with -F, -v stages=N
NR == 1 {
  if ($1 != "instance" || $5 != "output_edge" || $13 != "sink_delay_ps") {
    print "the header is not that of hopdelay's sink CSV"
    failed = 1
    exit 1
  }
  next
}
{
  if (NF != 15 || ($5 != "rise" && $5 != "fall") || $13 !~ /^-?[0-9]+(\.[0-9]+)?$/ || ($1, $5) in delay) {
    print "line " NR " is garbled or repeats an edge"
    failed = 1
    exit 1
  }
  delay[$1, $5] = $13
  rows++
}
END {
  if (failed) exit 1
  if (!(stages > 0) || rows != 2 * stages) {
    print rows + 0 " rows for " stages + 0 " stages"
    exit 1
  }
  rise = 0
  fall = 0
  for (k = 0; k < stages; k++) {
    if (!(("u" k, "rise") in delay) || !(("u" k, "fall") in delay)) {
      print "stage u" k " lacks an edge"
      exit 1
    }
    next_rise = fall + delay["u" k, "rise"]
    fall = rise + delay["u" k, "fall"]
    rise = next_rise
  }
  printf "%.3f\n", (rise > fall ? rise : fall)
}
