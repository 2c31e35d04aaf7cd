# ------------------------------------------------------------------------------
# final_report.tcl
# End of the final report before its images
# ------------------------------------------------------------------------------

# The stock step draws about a dozen images offscreen after this hook, which
# took half of its CPU time. No figure reads them, and the flow's picture is
# drawn from the GDS, so the session ends here.
exit
