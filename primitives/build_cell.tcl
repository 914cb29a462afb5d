# Magic runs this with LIMPA_CELL naming a cell script, so that an error in the
# script ends Magic with a non-zero status instead of leaving it at its prompt.
if {[catch {source $env(LIMPA_CELL)} message]} {
    puts stderr "$env(LIMPA_CELL): $message"
    exit 1
}
exit 0
