* ==============================================================================
* range_changes.inc  --  count range-code changes after ready
* ==============================================================================
* Inside .control after the transient. Needs ready_s and the saved vectors
* range1 and range0; prints range_changes. Comparisons use gt and ne because
* ngspice reads < and > as redirection.
let range_level = 2 * (v(range1) gt 0.6) + (v(range0) gt 0.6)
let range_index = 1
let range_changes = 0
while range_index lt length(range_level)
  if range_level[range_index] ne range_level[range_index - 1]
    if time[range_index] gt ready_s
      let range_changes = range_changes + 1
    end
  end
  let range_index = range_index + 1
end
print range_changes
