load step settings with no phases at high supply

.param preset_code={vdd < 1.71 ? 21 : vdd > 1.89 ? 7 : 9} pd_release=20n supply_ripple=0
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
      let nothing = 0
    else
      compose phases values 4 3
    end
  end
end
.endc
.end
