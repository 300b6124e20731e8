let settled_{name} = v({output})[points - 1]
if settled_{name} {short_of} {last_level}
let crossed = 0
end
