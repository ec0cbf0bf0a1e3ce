load step settings with one preset for every supply

.param preset_code=5 pd_release=20n
.control
if phase_chosen ge 0
  compose phases values $&phase_chosen $&phase_chosen
  let count = 1
else
  let count = 2
  if supply_level lt 1.71
    compose phases values 5 7
  else
    if supply_level gt 1.89
      compose phases values 6 1
    else
      compose phases values 4 3
    end
  end
end
.endc
.end
